Design review
=============

Each finding against the plan (R1 to R14), the three later cases (C1 to C3), the findings
against the circuit (L1 to L23) and the one against the documents (D1), with its failing case,
its severity, the fix or the reason for none, and the test or run that covers it. "Open"
items stand in signoff/pending. Architecture changes get one reader's review before they are
built; those reviews are the last section.

.. list-table::
   :header-rows: 1
   :widths: 8 26 6 30 30

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run, status
   * - R1 wl-precharge-race
     - reads and writes at 50 MHz, ff, far end of WL: equalize before WL falls undoes a read
     - high
     - self-timed WL pulse ending after SAE or the write time; precharge only after the far-end
       replica WL is low; inputs captured at CLK rise
     - macro bench: every row read again before its complement (reread_errors), function rows;
       column bench at every corner (column_reads, met)
   * - R2 delvto-overwrite
     - a trim or aging step at ss, ff, sf, fs replaces the kit's corner shift
     - high
     - read each device's delvto and write back base plus step
     - tests/test_delvto.py (met)
   * - R3 model-feed
     - agreement at tt predicted from redrawn mismatch
     - high
     - the agreement bench prints the scored run's own delvto values
     - open: model not built
   * - R4 vdda-droop-pwrok
     - continuous reads after the ramp: VDDA droop chatters a 90 % detector
     - high
     - ramp-done latch cleared only by PWR_EN = 0; VDDA decoupling
     - ramp bench (pwrok_edges, vdda_droop_mv); macro bench fails unless PWR_OK rises once
       (pwrok_edges) and prints vdda_min_read_v
   * - R5 header-pm-at-dc
     - the Miller loop has no DC point: .op finds the switch in triode
     - high
     - loop bench imposes the levels of one ramp transient point (50 % of VDDH, or 10 % past
       the array's decision) and breaks the loop with a Tian probe
     - header_stability row (met at all ten runs, signoff sim, schematic)
   * - R6 clr-pwren-crowbar
     - CLR and PWR_EN high together: 512 PMOS into grounded bitlines
     - high
     - CLR interlocked with PWR_EN in ctrl; logic resets to PWR_EN = CLR = CE = 0
     - logic_reset and logic_bench rows (met); the clear bench prints the peak VDDH current of a
       reset in a write (1.34 mA at tt) and of an abort (0.16 mA)
   * - R7 miller-kick-mode-change
     - ramp-done and turn-off kick VDDA through C_M
     - medium
     - C_M off the gate when not ramping, slow final pull-down, break before make
     - ramp bench (vdda_dip_mv, vdda_peak_mv, pwrok_edges)
   * - R8 model-range-one-point
     - model rows judged at one supply and temperature
     - high
     - the model bench simulates five supply and temperature points
     - open: model not built
   * - R9 noise-latched-op
     - .noise of a latched cell reads 10x low
     - medium
     - .noise at the cell's trim point, checked against sqrt(kT/C)
     - open: model not built
   * - R10 ci-time
     - 520 CPU-min of runs, a macro run past the run time-out
     - high
     - clock stopped through the ramp; budgets per bench
     - CI prints each run's CPU time against the budget; see L1 and L11
   * - R11 ramp-spread
     - slow setting reads 10.7 us at ss
     - high
     - typical targets fast 1.8 us, slow 5.0 us
     - ramp_time row at every corner and setting (met)
   * - R12 imbalance-budget
     - three 1 mV items fill the 3 mV limit at sf hot
     - medium
     - 0.7 mV per item, Q/QB capacitance within 1.6 %, dummy ring
     - schematic figures within 0.25 mV at every corner and setting; the drawn array's Q and QB
       wiring within 0.7 aF (0.1 %) in every cell (doc/datasheet.md, layout of the array); open:
       the imbalance row on the extracted array
   * - R13 sigma-noise-widening
     - minimum pull-ups give sigma_b of 35 mV and too many unstable cells
     - medium
     - pull-ups 0.42/0.20 for sigma_b of 28 to 32 mV
     - estimate in cells/bitcell.spice; open: enroll bench and model
   * - R14 sf-fs-labels
     - the "sf" section gives fast NMOS and slow PMOS
     - high
     - the lock puts fs at 1.62 V, -40 C and sf at 1.98 V, 85 C
     - devices bench at every corner (device_idsat_n, device_idsat_p)
   * - C1 flip-sign
     - p = Phi(-abs(b)/sigma_n) never counts a cell whose offset changes sign
     - high
     - p = Phi(-s b(V,T)/sigma_n) against the enrolled value s
     - open: model not built (model-flip-sign)
   * - C2 clear-unseen
     - a clear that fails passes every row when the array starts empty
     - high
     - a written pattern, CLR, power-up, every cell back to its own value (L9)
     - clear bench built: no cell differs at tt, 5 and 6 at ss (clear_changed, open)
   * - C3 noise-units
     - node noise divided into a delvto offset uses half the margin
     - medium
     - node noise referred to delvto by the cell's own dV(Q-QB)/d(delvto)
     - open: model not built (model-noise-units)
   * - L1 macro-cost
     - 48 CPU-min and 3 GB a macro run; 20 runs exceed CI's limit
     - high
     - one power-up a run, clock stopped at its source through the ramp, memory-sized
       parallel runs; a run costs 14.3 CPU-min at tt, fast (1 ns step cap, which the cells'
       decisions need) against a budget of 8: open (macro-budget)
     - CI prints each run's CPU time; function_tt in CI
   * - L2 pwrok-fragile
     - PWR_OK set at 56 % of VDDH with a 5 ns step
     - high
     - current-integrating set filter with a hold of 100 ns or more, keeper on the latch; the
       Schmitt keeper's node is pulled up once the set begins, so the set cannot undo itself
       (it did at sf, 1.62 V, -40 C, slow setting: 3 PWR_OK edges); the filter's hold after the
       set is current-limited, so no solver step of 20 ns or less can set the latch (one did,
       reviewed below)
     - ramp bench fails unless PWR_OK sets once (every corner, both settings, and the six
       crossings of make crossings: met); 1 ns against 20 ns at tt (shown); glitch case at
       every corner (met)
   * - L3 vdda-below-vss
     - VDDA dips to -80 mV as the ramp starts
     - medium
     - a start follower from VDDH, gated by the bias node, sources the plate's charge while the
       switch is off (reviewed below); the plate preset as proposed gave an uncontrolled jump
     - ramp bench prints the VDDA minimum after PWR_EN rises: -0.006 to +0.036 mV at every
       corner and setting (was -26 to -175 mV); restart bench after a 60 ns PWR_EN pulse
   * - L4 loop-op-undecided
     - .op leaves cells metastable: no unity crossing at sf
     - high
     - the .op holds each cell as the transient has it (nodesets from the transient, offsets
       set again), at a point where every cell is decided
     - header_stability at all ten runs (met, 65.0 deg lowest)
   * - L5 ramp-controlled
     - at sf the ramp may be set by the switch, not I_r/C_M
     - medium
     - slope ratio printed by the ramp bench: 0.79 to 1.01
     - ramp bench at every corner
   * - L6 header-bench-cost
     - 82 and 49 CPU-min for ten ramp and ten loop runs at 1 ns
     - medium
     - larger maximum step once the set filter exists
     - CI's CPU lines
   * - L7 enroll-cost
     - enroll.sp takes the 2 ns print step over 21 power-ups
     - medium
     - open: maximum step from the circuit, clock-free array
     - enroll rows in CI
   * - L8 two-review-tables
     - doc/review.md and this file both tracked findings
     - low
     - one table, this file
     - this file
   * - L9 clear-in-macro
     - the macro powered up twice to show the clear
     - medium
     - one power-up a macro run; the clear, a reset in a write and an aborted ramp in their own
       bench (benches/clear.sp, 10 CPU-min a run at tt, 13.5 at ss, not short); the cells came
       back after the clear at tt once every wordline fell through WLE at the clear's end and the
       step was held near 1 ns where the cells snap; 5 and 6 cells still differ at ss: open
     - macro bench (one PWR_OK rise); clear_changed at every corner
   * - L10 generated-decks
     - 1,131 generated lines of PWL, repeated probe lists
     - low
     - decks a page each; the macro's probes are two loops; the loop bench's nodesets and
       the cell offsets in includes
     - open for current.sp, access.sp, leak.sp
   * - L11 macro-budget
     - 190 to 280 steps a clocked cycle, 25 a stopped cycle
     - high
     - clock stopped at its source (two pulse sources with a pulse count), about 92 steps a
       clocked cycle; the ramp needs a 1 ns cap at the fast setting; smooth clock edges and a
       step hold on the decision window were tried and not kept (doc/failures.md): open
       (macro-budget)
     - CI prints each run's CPU time
   * - L12 memory-sizing
     - runs killed at 3.6 GB when eight run at once
     - high
     - ``signoff run -j`` sized to the largest peak with a margin of one run (the macro
       peaks at 2.84 GB: 3 GB a run, 7 runs on this machine)
     - CI prints each run's peak memory
   * - L13 filter-vs-step
     - an RC filter of tens of ns does not stop a set from one bad step
     - high
     - the filter integrates a bounded current; its node is reset while PWR_EN = 0; the hold
       that keeps it low after the set is bounded too (1.8 to 6.8 uA)
     - ramp bench fails on a set with the filter node above threshold; glitch bench at 20 ns
       steps at every corner and setting (0 false sets)
   * - L14 preset-the-plate
     - a gate preset leaves most of the dip
     - medium
     - neither preset is built: the start follower of L3 serves instead
     - ramp bench
   * - L15 imbalance-one-cell
     - a one-transient ladder puts rungs on different cells
     - medium
     - the ladder is a first guess; the named cell is bracketed by its own value at zero and
       one or two more transients (benches/imbalance.py)
     - imbalance rows
   * - L16 flips-cold
     - flips 25.0 and 25.8 % at tt fast, all at -40 C
     - high
     - the counts were the solver's: with a 2 ns step a balanced cell at -40 C on the fast
       ramp decides as if it had 17 mV of offset. The flip bench caps the step at 0.5 ns at
       its cold fast points: 3.5 and 2.0 % (doc/failures.md). Open: at the ss, ff and fs
       processes, -40 C, the pull-ups do not set the one-cell decision
     - flips row at tt, both settings, two samples; step bench rows
   * - L17 first-runs
     - imbalance, enroll never ran
     - high
     - each bench runs whole at tt before it joins the configuration
     - imbalance and enroll run whole at tt (datasheet); open for flip, access, current, leak
   * - L18 file-openings
     - files open with port lists and derivations
     - low
     - each file rewritten to the Style as it is touched
     - benches/macro.sp, rtl/puf_seq_cosim.sv rewritten
   * - L19 macro-bench-void
     - interpolated output corrupt; strobe rises miscounted; 13 cells differ after the clear
     - high
     - no interpolated output; reads found by the clock's edges; errors split by phase; the
       run fails on a node beyond a diode outside the rails or more than one PWR_OK edge;
       one thread. The history: the clear's release wrote each column's bitline charge into
       its cells; the write drivers now hold the bitlines while PWR_EN is low (bitline hold,
       reviewed below), and the macro's step is capped at 1 and 2 ns; the wordlines' fall at
       the clear's end no longer follows the last address (row decoder, reviewed below), and
       the hold lets go through devices of its own, so the release no longer follows each
       latch's data: the clear bench gives 1 cell changed at tt, and 1 to 4 at -40 C in the CI
       run of 22b8541 (open, the solver's step)
     - function_tt; the clear bench; release_split
   * - L20 read-swing
     - the read is full-swing at every corner (low bitline at 0.01 V before SAE at tt), so the
       sense amplifier's 4.0/0.50 input pair, sized for a 10 mV offset, only kicks the high
       bitline down 0.5 V and takes about 64 of the 183.4 uA of supply_current
     - medium
     - the macro bench prints the smallest split at SAE over the 48 reads and 16 columns of
       every run (read_split, a stretch row at every corner): 1,559 mV at least, at ss, slow
       setting, and 1,767 mV at tt, fast setting (clean-clone CI run of 99fbcf5, schematic);
       open: size the sense amplifier for that split
     - open (signoff/pending, review-read-swing); read_split in CI at every corner
   * - L21 cold-decision-row
     - the pending row's -36, +36 and +135 mV were the kit's corner shift of the pull-up, which a
       hand deck wrote over instead of adding to
     - medium
     - the row is removed; the weight bench (benches/weight.sp) reads each device's delvto back
       and adds its offsets, and gives the pull-down weights at every corner (0.04 to 0.25, and
       0.63 to 0.68 at sf); the step bench's rows run at all five corners; doc/failures.md
       corrected
     - the weight bench at tt, ss, ff, sf and fs (`signoff sim signoff/subpuf.toml weight
       --corner C`, schematic): a balanced cell splits within 0.03 mV of no offset everywhere;
       the step bench at the same five corners, every hold within 1.27 mV; both in CI
   * - L22 ci-fails-on-a-slower-machine
     - a clean clone took 155 min and 1,018 CPU-min on a slower machine of this kind, and four
       clear runs were killed by their 20-minute time-out
     - high
     - every time-out at three times the slowest run seen (tests/test_timeouts.py); clear and
       enroll first among the project's rows; -j from the largest measured peak; the step held
       near a mean only while cells decide (benches/stephold.inc), a 20 ns cap elsewhere; the
       solver's bypass for the benches that run the macro's reads (benches/solver.inc); solver
       points printed and budgeted for the long benches (doc/failures.md, macro-budget)
     - the clean-clone CI runs of 1a4231f and 99fbcf5: rc 0, 78 and 70 min of wall time, 506
       and 458 CPU-min, no run near its time-out (the slowest macro run 20.6 CPU-min against
       120 minutes); macro at tt,
       fast setting, 36 % fewer accepted points than with the 1 ns cap and a third less CPU
       time under bypass; flip at tt, fast: 47 % fewer points. Open: CI's 60 minutes on this
       kind of machine, and the macro, clear, flip, current, loop and imbalance budgets
       (signoff/pending, ci-time and the budget rows)
   * - L23 repeated-mechanisms
     - the per-cell offsets, the find-then-rerun structure, the step hold and the reader of the
       configuration's rows are each written in several benches
     - low
     - one include a mechanism: benches/cell_offsets.inc (its side rule an argument, used by the
       loop, ramp, access, current, leak and imbalance benches), benches/rerun.inc (glitch and
       restart), benches/stephold.inc (macro, flip, step), and one reader of the rows,
       benches/config_rows.py (crossings.py, doc/gen_results.py); the clear bench keeps its own
       two sines, which cost fewer points than the include (doc/failures.md, macro-budget)
     - every figure equal before and after: loop at tt and ss, both settings; ramp at tt;
       glitch and restart at tt and ss, both settings; imbalance at tt; access at ss, 1.62 V,
       -40 and 85 C (6.36, 6.41 ns); leak at ff (0.0743 uA); current at tt (schematic, `signoff
       sim` of each); open: the clear, imbalance, enroll and powerup benches' own holds
       (signoff/pending, review-repeated)
   * - D1 bench-reach
     - the flips and leakage figures read as the macro's
     - low
     - the flip bench leaves out the clear; the leak bench's stand-in offsets leave each weakened
       pull-up off; both tables say so
     - results table (doc/gen_results.py); datasheet

Reviews of architecture changes
-------------------------------

Header, ramp-done set filter and plate preset. The proposal added a current-integrating filter
between the detector and the ramp-done latch (node F held at VDD while DET or PWR_EN is low,
discharged by 0.5 I_ref while DET is high, into a Schmitt trigger), and a replica-diode preset
of the Miller plate while PWR_EN is low. One reader worked it on a scratch copy with a lumped
load and no array cells, at 1 ns steps. Filter: hold 203 ns at ff and 307 to 314 ns at ss, -40 C;
a 0.3 V, 20 ns step on VDDA at 85 % of the ramp left F at 1.82 V and PWR_OK low. Findings: the
latch can still be flipped by the solver while both inputs are low (fix: a keeper on the reset
side, and the ramp bench fails on a set without the filter output), and the set input must be
1 only below the Schmitt's low threshold. Plate preset: during the ramp M sits 0.23 to 0.39 V
above G, because the transmission gate does not conduct between about 0.8 and 1.1 V at ss,
-40 C, so the replica diode presets the wrong level. VDDA then jumps from 14 to 380 mV in 75 ns
at ss slow (15 times the ramp rate) and the switch draws 449 uA at ff, and t1090 moves by -14 to
-18 %. Short PWR_EN low pulses of 60 ns restart a ramp from an unsettled state (459 uA peak at
ss, 828 uA at ff). Outcome: the filter is built with both fixes; the plate preset is not built,
and L3 and L14 stay open. The 60 ns PWR_EN low pulse is the restart bench's case (row
restart_peak, every corner and setting, one PWR_OK edge required).

Bitline hold. The proposal held every bitline at VSS through the write drivers from PWR_EN rising
until PWR_OK, with the precharge off, to stop columns' floating bitlines from biasing their
cells during the ramp. One reader worked it on a scratch copy of the macro. Findings: the clear's
release still let falling wordlines kick the floating bitlines and write a column's charge into
its cells (fix: hold while PWR_EN is low, so through the clear and its release); releasing the
hold at PWR_OK precharges 32 bitlines at once, with a VDDA dip of 190 mV at ss, an event that
the macro bench stepped over with 20 ns steps (fix: release the hold as PWR_EN rises, while
VDDA is near 0 V); the other benches kept modelling the old state. A second read of the variant
(BLH = not PWR_EN) measured each cell's Q - QB at 0.6 us (mean -0.08 and -0.13 mV against -1.4
and +5.8 mV before), found no contention at PWR_EN rising or at an abort mid-ramp (VDDH peak
192 uA at ff, -40 C), and found the release order of hold and precharge corner-dependent (fix:
BLH is gated by PCH_B and a delayed hold, so the hold engages after the precharge is off and
lets go after PCH_B has fallen). Outcome: built as the variant with that gate. The data-dependent
kick of the write drivers' own pull-downs at release (51 mV between BL0 and BLB0 at ff, -40 C)
was later removed by giving the hold its own devices on each bitline (doc/failures.md, row
release_split).

Clear release in the row decoder. The change keeps the predecoded lines forced for a delay after
CLR falls (CLRP, the AND of CLRB and CLRB through four delay stages), so that every wordline
falls through WLE alone. One reader read cells/rowdec.spice, ctrl's clear interlock and the
sequencer's power-up program, and ran rowdec alone at ss, 1.62 V. Findings: the release comes
after the wordlines are down (0.95 ns) at 8.85 ns at -40 C and 9.95 ns at 85 C, within the 20 ns
idle cycle, and no path lets all wordlines rise while CLRP is low, since WLEN needs the clock,
which needs PWR_OK, which PWR_EN low resets (no R6 crowbar); CLRP is not glitch-free for a CLRI
pulse shorter than the delay, which only an asynchronous reset within about 9 ns of CLR rising
can make and which a full clear before every power-up covers (low; a resettable chain would
remove it); every device has its junction sizes, and no node floats. Outcome: kept as built;
the comments give the delay up to about 10 ns.

Start follower and set-filter hold. The proposal added an NMOS follower from VDDH to VDDA with
its gate on the bias node NB (3/1, and 5/1 through an enable at the fast setting), to source the
charge that C_M draws from VDDA while the sink pulls the gate and plate down before the switch
conducts. One reader ran the ramp, glitch, loop and restart benches on it. Findings: the dip is
gone (-0.006 mV at ss at both settings, against -167 and -175 mV); the follower carries at most
2 fA while the clamp is on, adds no static current and no dead time, and leaves the 60 ns
restart's peaks unchanged (189 against 186 uA at ss); but with the benches' 20 ns steps the
glitch bench set PWR_OK at ss and ff slow, the loop bench at tt fast, and the ramp bench saw
the array collapse in the ramp-done step. The cause was not the follower (it carried under
1e-26 A there) but the set filter's hold: a bare 0.42/0.15 NMOS that could empty C_F within one
solver step, so that F low with SETF and Q high solved one step. The change then limited the
hold with two 0.42/8 NMOS at VDD. A second reader worked the limit over the Schmitt trigger's
thresholds at every corner (the one-step solution would need steps of about 37 ns), found the
leakage onto F after the set at most 105 nA against a hold of 1.4 uA or more, no new static
current, and no coupling at the set, and ran the glitch bench at 1.62 V and -40 C at every
corner and the ramp at the old crossing sf, 1.62 V, -40 C, slow setting (one PWR_OK edge).
Outcome: both built; the loop bench's .op nodesets became one per storage node, since cells that
the cold 20 ns steps decided against their stand-in offsets were sent to their group's state.
