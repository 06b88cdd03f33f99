# Review table

Each finding of the subpuf plan review (R1 to R14), the test or run that shows it handled, and
its status now. "Built" means the part exists and the named run shows it; "pending" items stand
in signoff/pending.

| finding | handled by | shown by | status |
|---|---|---|---|
| R1 wl-precharge-race | ctrl: self-timed wordline pulse from delay chains, ending after SAE; precharge (PCH_B) only once the far end of the replica wordline in rowdec is low; inputs captured at CLK rise by the gated clock | macro bench (benches/macro.sp): the sequencer reads each row again before complementing it and counts every differing bit in macro.errors (function_tt, function); the column bench reads and writes one column at every corner with this timing | circuit built; the column bench meets column_reads at every corner; the macro bench has not completed a run (co-simulation abort, signoff/pending macro-bench) |
| R2 delvto-overwrite | enroll and imbalance read each device's delvto and write back base plus step | tests/test_delvto.py: at sf, base written back reproduces the untrimmed cell; 2 mV more threshold on the Q-side pull-up lowers V(Q) - V(QB); a step written alone moves the cell by the corner shift | built |
| R3 model-feed | the model (not built) takes the scored run's own delvto values | the model's agreement test | pending (model) |
| R4 vdda-droop-pwrok | header: ramp-done SR latch in VDD logic, cleared only by PWR_EN = 0, as PWR_OK; VDDA decoupling | ramp bench: pwrok_edges, vdda_droop_mv at every corner; macro bench: pwrok_edges (2: one a power-up) and vdda_min_read_v, once it runs | built; the macro part pending (macro-bench) |
| R5 header-pm-at-dc | loop bench: mid-ramp levels imposed from the ramp transient at the same corner, Tian probe, switch current checked against (C_L + C_M) dV/dt | header_stability row | built; see the row's status in README's table |
| R6 clr-pwren-crowbar | ctrl: CLRI = CLR and not PWR_EN; puf_seq resets to PWR_EN = CLR = CE = 0 and never raises CLR with PWR_EN | logic_reset row (no unknown output after reset, reset values checked); logic bench cases with reset mid-program | built; the abort bench with a bound on peak VDDH current is pending (abort-bench) |
| R7 miller-kick-mode-change | header: Miller capacitor off the gate when not ramping, slow final pull-down, switch off before clamp; puf_seq times out on PWR_OK and refuses a PWR_OK that was never low | ramp bench: pwrok_edges, vdda_dip_mv, vdda_peak_mv | built |
| R8 model-range-one-point | the model (not built) simulates its cells at the five supply and temperature points at its corner's process | model rows | pending (model) |
| R9 noise-latched-op | the model (not built): .noise at the cell's trim point, checked | model rows | pending (model) |
| R10 ci-time | the macro gates its clock until PWR_OK; benches stop CLK through each ramp; imbalance is one ladder and one confirming transient | CI prints each bench run's analysis time (tests/cputime.py) | built; the macro bench's cost (about 45 CPU-minutes for 7 us) keeps it out of CI for now (macro-bench) |
| R11 ramp-spread | header targets fast 1.8 us and slow 5.0 us at tt | ramp_time row at every corner and both settings | built; see the row's status in README's table |
| R12 imbalance-budget | bitcell symmetric; puf_array has a dummy ring so edge cells see interior neighbours | imbalance search benches/imbalance.py (its decisions tested in tests/test_imbalance.py) | cells built; the search has not had its first run, and the layout is pending |
| R13 sigma-noise-widening | bitcell pull-ups 0.42/0.20 (WL 0.084 um2) for an estimated sigma_b of 29 mV (cells/bitcell.spice) | enroll bench (not run yet); model rows | estimate built; measured sigma_b pending (model, enroll-bench) |
| R14 sf-fs-labels | the lock's corners put fs at 1.62 V, -40 C and sf at 1.98 V, 85 C | devices bench: saturation current of both devices at every corner (device_idsat_n, device_idsat_p, recorded rows) | built |
