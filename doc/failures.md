# Design failures met, with cause and fix

Each entry: what failed, where it was seen, the cause, and the fix now in the design.

## ctrl: gate parameters named ln and lp
- Seen: ngspice refused cells/ctrl.spice (`Expression err: ln`) in the first ctrl and rowdec timing run.
- Cause: `ln` is ngspice's natural logarithm, so a subcircuit parameter of that name cannot be read.
- Fix: the inverter's length parameters are `lnl` and `lpl`.

## macro bench: the sequencer never left reset
- Seen: the first macro run at tt (two samples, 38 CPU-minutes each) ended with PWR_EN never high,
  no read, and every figure missing.
- Cause: d_cosim hands a Verilog vector to the port list most significant bit first, so the
  bench's list `[clk rst_n ...]` fed CLK into din[19] (Q15) and RST_N into din[18].
- Fix: benches/macro.sp lists din[19]..din[0] and dout[55]..dout[0]; the ordering is stated
  beside the instance. Found by a short deck of the bridges and the sequencer alone, which now
  runs before any long macro run.

## benches: a measure of an expression
- Seen: `meas tran d find v(q) - v(qb) at=...` failed in ngspice 45 ("bad syntax of WHEN").
- Cause: `find` takes a vector, not an expression.
- Fix: every bench first makes the difference a vector (`let d = v(q) - v(qb)`), then measures it.

## flip bench: a list of temperatures read as one expression
- Seen: `compose t values 27 85 -40` gave the points 27 and 45 C.
- Cause: ngspice reads `85 -40` as the difference 85 - 40.
- Fix: negative points are written in parentheses: `compose tpts values 27 (-40) 85 (-40) 85`.

## macro bench: time step held at the output step
- Seen: the macro run took minutes per microsecond even while the clock was stopped.
- Cause: ngspice limits its step to the print step (0.5 ns) unless a maximum step is given.
- Fix: the transient gives tmax = 20 ns; the clock, PWL and bridge breakpoints still set the
  step where the circuit moves, and the output is interpolated on the 0.5 ns grid.

## sense_amp: symmetric SR latch started metastable
- Seen: alone at every corner, the NAND SR latch's operating point sat on its metastable point
  (Q = 1.18 V at fs); unequal sizing alone still left tt and sf at 1.98 V, -40 C metastable.
- Cause: a symmetric latch with no defined start.
- Fix: isolating inverters, a NOR latch with unequal feedback devices and a Q driver with a high
  switching threshold place the metastable point where Q is a valid level (within about 40 mV
  of VDD at the five corners and the crossings tried).

## sense_amp: SR latch on the StrongARM outputs gave 75 mV of offset
- Seen: the offset staircase bench at tt, no mismatch.
- Cause: the latch's held state loaded the two StrongARM outputs unequally.
- Fix: two equal isolating inverters between the StrongARM and the SR latch; nominal offset 0.

## sense_amp: offset sigma of 30 mV at the first sizing
- Seen: 30 mismatch samples at tt of the offset staircase, half outside +-30 mV.
- Cause: the kit's mismatch at short L is well above the 3.4 mV um rule (7.0 mV at 2.4/0.25,
  17.1 mV at 1.0/0.20 in a 40-sample gate-voltage run), and with bitlines near VDD the latch NMOS
  count about as much as the input pair.
- Fix, in part: input pair 4.0/0.50, latch NMOS 1.0/0.80, a current-limited tail 0.42/0.50:
  12.1 mV, against a budget of 10 mV (still open). A weaker tail (0.42/1.0) reached 10.2 mV but
  gave 1.6 ns from SAE to Q at ss, so it was not kept.

## sense_amp: output stage took most of the sense time at ss
- Seen: SAE to Q 1.19 ns at ss, 1.62 V, -40 C, of which the output stage took 0.74 ns.
- Cause: a low-threshold inverter, weak NOR PMOS and a three-inverter buffer.
- Fix: resized: 0.99 ns at ss, -40 C; at ss, 85 C it is 1.19 ns (budget 1.0 ns, inside the 8 ns
  access row).

## benches: comparison operators in .control
- Seen: empty files named `0.9` and `0.9)` in the project root, and a column bench whose
  checks did nothing.
- Cause: `>` and `<` in a .control line are output redirections in ngspice.
- Fix: `gt`, `lt`, `ne` everywhere in .control.

## devices bench: negative PMOS current
- Cause: the current meter source was wired backwards. Fix: reversed.

## cosim: a 56-bit port stalled the run
- Seen: d_cosim with Icarus stopped at the first change of the 56-bit output.
- Cause: ngspice 45's Icarus link keeps each port's value in one 32-bit word.
- Fix: the d_cosim top puf_seq_cosim_spice splits dout into dout_hi[23:0] and dout_lo[31:0];
  the bit order on the instance is unchanged.

## cosim: d_cosim adds about 1 ns to every output
- Fix: `delay=10p` on the d_cosim model.

## logic bench: async reset never fired, CE check always true
- Cause: a reg initialised at declaration gives no negedge in Icarus; `$isunknown` on one bit
  misbehaved in Icarus 13.
- Fix: rst_n driven from X to 0 at 0.5 ns; explicit `!== 0 && !== 1` tests.

## flow: setup slack -0.31 ns at the slow corner
- Cause: PWR_OK, an asynchronous ramp-done level, went through the state logic into the counter
  in the same half cycle.
- Fix: PWR_OK is sampled into a falling-edge flop and acted on one edge later; the schedule did
  not change.

## macro bench: co-simulation time reversal, and a run that stopped (fix in the deck, not yet shown on a whole run)
- Seen: the macro bench at tt, fast ramp, both mismatch samples: after 48 CPU-minutes the log
  ended at 6.96 us, its last line `Error: time reversal (6.960029e-06->6.960027749e-06) in
  Icarus Shim VPI!`.
- Cause of the time reversal: when a sequencer output lands more than d_cosim's `delay` (then
  10 ps) before the end of an accepted step, d_cosim has ngspice redo the step; when ngspice
  rejects that retry too, Icarus has already run ahead, and d_cosim steps it back (read in
  ngspice's d_cosim sources, and reproduced on a short deck of the sequencer, its bridges and
  404 kit MOSFETs: 93 back-ups at clock edges with 10 ps, none with 30 ps, 100 ps, 200 ps or 1 ns;
  Verilator backs up the same way without saying so). The error does not stop ngspice.
- Cause of the stop: most likely the kernel's out-of-memory kill: a copy of the macro run was
  killed at 5.0 us with 3.6 GB resident, and the log ended just as silently. Not proven for the
  first run.
- Fix: `delay=200p` on the d_cosim model (benches/macro.sp): no back-up and no error on a KLU
  slice of the macro to 7.23 us (21240 points, 1031 s), the schedule in clock edges unchanged
  (PWR_EN first rises at falling edge 22, 540.3 ns). Still to do: a whole macro run, and room for
  3.6 GB a run (eight at once do not fit the machine's 24 GB).
- Cost: about 7 us of macro time in 48 CPU-minutes with Sparse 1.3; KLU is 2.5 times faster
  on the same stretch (169 s against 417 s for 7110 iterations).

## header: no operating point at ss
- Seen: every node NaN at the ss process, for the header alone with a lumped load, at 27 C and
  -40 C; tt and ff solved.
- Cause: the 0.42/20 NMOS (final gate pull-down and the clamp's replica sink) lies in the
  kit's bin for W 0.42 to 0.55 um by L 8 to 20.2 um, but at ss the kit's geometry shifts make
  that bin's PSCBE1 negative near L = 20 um (-1.3e7 against 2.2e8 at tt), so the device model
  divides by zero at Vds = 0 and one NaN spreads to every node.
- Fix: each stack of two 0.42/20 is four 0.42/10 in series (the same 0.42/40). Every MOS size in
  cells/ was checked for negative PSCBE1 or PCLM at tt, ss and ff: none. Rule: long 0.42 um NMOS
  stay at L <= 10 um.

## header: clamp detector on the switch gate
- Cause: the pfet_01v8 threshold is about 1 V, so a skewed inverter on the gate tripped while
  the switch still conducted strongly. Fix: a replica finger of the switch against a weak sink
  enables the clamp once the switch carries less than about 80 uA.

## header: Miller plate pulled below VSS at turn-off
- Cause: only the weak preset PMOS held the plate while the clamp discharged VDDA.
- Fix: a 1/0.15 PMOS holds the plate at VDDH while clamping.

## header: false PWR_OK at 56 % of VDDH with a 5 ns step
- Cause: with a 5 ns maximum step Newton set the ramp-done latch when the array cells resolved.
- Fix: the ramp and loop benches use a 1 ns maximum step and method=gear (trapezoidal
  integration made the supply currents alternate sign). A filter on the detector output, so
  that no single step can set the latch, is not built yet.

## loop bench: voided at ss, slow setting
- Cause: PWR_OK is rightly still low when the first transient ends, and a crossing measure
  looking for it found nothing. Fix: the bench reads the PWR_OK level at the 60 % point.

## loop bench: no unity crossing at sf, fast setting (open)
- Seen: gain -5.3 dB at 1 kHz, and the .op switch current 0.79 of (C_L + C_M) dV/dt.
- Cause: not confirmed. The array draws 21 uA in the .op (2 uA at tt): without mismatch the
  operating point may leave the cells at their undecided point, loading VDDA as the resolved
  cells of the transient do not. To be checked: cell voltages in the .op, then a resolved
  start by nodeset in the bench, or more loop gain.

## header: VDDA pulled below VSS as the ramp starts (open)
- Seen: doc/powerup.png (powerup bench, tt, fast ramp): VDDA dips to about -80 mV near 0.5 us,
  when PWR_EN rises and the clamp lets go, before the ramp lifts it.
- Cause: not yet studied; the Miller capacitor's plate preset or the switch's gate charge
  coupling onto VDDA as the clamp releases are the suspects.
- Fix: none yet; the dip is within a diode drop, so no junction of the array conducts.

## bitcell: power-up values move with temperature at the fast setting (flips, open)
- Seen: the flip bench at tt, both mismatch samples (schematic; pull-ups pfet_01v8 0.42/0.20,
  pull-downs nfet_01v8 0.84/0.15). In the first circuit the fast setting changed 25.0 and 25.8 %
  of the cells (limit 10 %), 30 to 42 cells at each -40 C point and 0 or 1 at 85 C, and the slow
  setting 2.7 and 5.1 %.
- Cause: at the fast setting the cells resolve near 0.8 V of VDDA, where both pull-downs conduct,
  so the pull-down mismatch takes part in the decision with a weight that moves with temperature.
  The value that a cell takes at -40 C is then set by another mix of its devices than at 27 C.
- Second circuit, not kept: pull-ups pfet_01v8_lvt 0.84/0.35. The cold decision moved to the
  pull-ups, but at 85 C the strong pull-ups hold Q and QB within a few kT/q of VDDA and the
  pull-downs decide: 30.1 and 31.6 % at the fast setting, 69 to 77 cells at each 85 C point.
- Third circuit, not kept: pull-ups pfet_01v8_lvt 0.50/0.55 and pull-downs 1.26/0.225. Its idle
  leakage at ff, 1.8 V, 85 C is 19.2 nA a cell, 6.2 uA for the 324 cells against a budget of
  0.7 uA (the first cell leaks 0.60 nA, 0.195 uA in all). The leak cannot be sized away: a
  sigma_b of 28 to 32 mV needs L of 0.7 um or less at W 0.42, where the lvt device leaks 8.6 nA
  or more at ff, 85 C. At fs and ff, 85 C the pull-downs decide again, since a 5 mV pull-up
  offset is overturned by 3 to 5 mV on a pull-down (weight about 1.5), and a 64-cell mismatch
  run at fs, 1.8 V gave different values at -40 and 85 C in 18 cells (3 with the first cell).
- Now: the first cell is back. The flip bench at tt, both samples, with a 2 ns maximum step
  (`signoff sim signoff/subpuf.toml flip --corner tt --samples 2 --at rsel=0`, then rsel=1)
  gives 24.6 and 30.5 % at the fast setting (31 to 54 cells at each -40 C point, 0 or 1 at
  85 C) and 4.3 % in both samples at the slow setting. The datasheet lists each point's count.
- Bench: a balanced single cell (a one-cell deck, not kept) on a 0.8 V/us ramp at tt, 1.62 V,
  -40 C came out as if it had 13.6 mV of pull-up offset with a 10 ns maximum step, 0.7 mV with
  2 ns and under 0.1 mV with 0.5 ns or reltol 1e-5 (at 27 C: 15.6 mV with 10 ns, under 0.1 mV
  with 2 ns). The flip bench keeps 2 ns. The cold counts still move with details of the run:
  the first circuit's runs (a 2 ns print step, which also capped the step, and a 6 us stop)
  gave 64 and 66 cells at the fast setting, against 63 and 78 here.
- Fix: none yet; the flips row stays open.

## clear bench: cells left undecided past PWR_OK with a 20 ns step
- Seen: the first runs of benches/clear.sp at tt, fast ramp, with the macro bench's 20 ns
  maximum step. 200 ns after PWR_OK, with VDDA at 1.78 V, 70 to 183 of the 256 cells still had
  Q and QB within a few tens of mV of each other, with Gear integration as with trapezoidal.
  In one ramp the 16 ns step that set the ramp-done latch took VDDA from 1.71 to 1.56 V and
  flipped decided cells (cell (0,0) from 1.71 V to 0 in that one step). The counts of changed
  cells (25 to 140) meant nothing.
- Cause: numerical. A step much longer than the cell's regeneration time leaves its unstable
  mode neither growing nor decaying (trapezoidal) or damps it (Gear), so a cell that has not left
  its metastable point before VDDA is high stays there, and what it later falls to depends on
  the step history of that ramp. The macro bench's 20 ns step has the same hazard in its ramp.
- Fix: the clear bench keeps the step near 3 ns for 200 ns after each PWR_EN rise and while VDDA
  is between 0.1 and 1.4 V or between 85 and 97 % of VDD, and fails the run when any cell sample
  has Q and QB less than half of VDD apart. With a 25 ns sine in place of 30 ns, one sample gave
  three PWR_OK edges in each of two power-ups (rise, fall, rise), which the 30 ns run of the same
  sample does not: the ramp-done latch is still set by whichever step crosses its threshold.

## clear bench: the power-ups after accesses differ from the one before them (open)
- Seen: `signoff sim signoff/subpuf.toml clear --corner tt --samples 2` (schematic, fast ramp):
  48 and 25 of the 256 cells came up differently in the power-up after the written complement, a
  reset in a write and CLR (B) than in the first power-up (A), so clear_changed misses its limit
  of 0. The power-up after an aborted ramp (D) agrees with B within 1 and 2 cells
  (repeat_changed). A copy of the earlier deck with one more power-up before A (second sample,
  not kept) gave cell (0,0) the same Q - QB in A and B within 0.01 mV at 0.6 V of VDDA, yet 58
  cells apart, and B and D equal. The clear therefore removes the written data. What differs between A and
  B is the periphery's state, which the accesses change: the data latched in the write drivers,
  the sense amplifiers' held Q, and the address and WE flops in ctrl.
- Cause: not confirmed. Once CLR ends with VDDA clamped, the falling wordlines, PCH_B and
  write-driver gates couple the bitlines to about -0.29 V and the cell nodes to about -0.2 V, and
  nothing holds them. The access devices then conduct below threshold into the cells through
  the first microsecond of the ramp. The bitlines' exact levels follow the periphery's state (in
  the write driver the AOI pull-up is stronger for one latched value, so its pull-down gate
  falls at another speed when CLR ends), and they take part in the decision.
- At ff (`--corner ff`, this deck) clear_changed is 30 and 27 and repeat_changed 7 and 6.
- At ss the counts also move with the time step. With the step held near 3 ns only up to 1 V
  of VDDA, ss gave clear_changed 29 and 26 and repeat_changed 29 and 19, and the first sample
  with the hold up to 1.4 V gave 21 and 15. The bench now holds the step up to 1.4 V.
- Fix: none yet. A bitline hold at VSS from PWR_EN rising to PWR_OK removes the floating
  bitlines; the clear bench shows its effect as clear_changed and repeat_changed.
