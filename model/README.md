# model: errors and noise of subpuf (not built yet)

The Python model of the subpuf specification, section Model, is the next part. The rules that it
must keep, from the plan and its reviews:

- Offset of each cell in mV of equivalent PMOS delvto:
  `b = sum_k s_k(V, T) dVt_k + b_sys(V, T) + a`, with dVt_k the six mismatch values printed by the
  scored run (delvto less the corner term), s_k from trim searches on one cell at the corner's
  process, b_sys the systematic imbalance of the same netlist, a the injected aging.
- Flip probability against the enrolled value: with s = +1 or -1 the cell's value at 1.8 V, 27 C
  after enrollment, `p = Phi(-s * b(V, T) / sigma_n(V, T))` at every supply and temperature point,
  so a cell whose offset changes sign counts as about 1, not as stable.
- Noise: `.noise` at the cell's own trim point (V(Q) = V(QB) within 0.1 mV, loop gain above 1)
  gives node volts, checked against sqrt(kT/C); it is then referred to PMOS delvto by dividing by
  the simulated change of node difference per mV of delvto at that operating point. Labelled an
  estimate: ngspice's devices are silent in transient.
- Points: 1.62 and 1.98 V by -40 and 85 C, and 1.8 V, 27 C; enrollment reads at 1.8 V, 27 C and
  stresses at 1.98 V, 85 C.
