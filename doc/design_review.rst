Cases of the second plan review
===============================

The second review of the plan named three cases, found by reading. Each was checked against the
design as it now stands; the shortest run or reading that shows it is named.

1. Flip probability of a cell that reliably flips
-------------------------------------------------

The plan's formula ``p = Phi(-|b| / sigma_n)`` can never exceed 0.5 and falls as a cell drifts
further past zero, so a cell enrolled as 1 whose offset turns negative at another supply and
temperature point would count as stable. The case holds for the plan. The model takes each
cell's enrolled value at 1.8 V, 27 C as ``s = +1`` or ``-1`` and uses
``p = Phi(-s * b(V, T) / sigma_n)`` at every point; this rule is written into the model's
description (the model is not built yet, so the case stands on the pending list under
``model-flip-sign``).

2. A clear that fails passes every row
--------------------------------------

With the array's cells discharged at the start, a clear that never raises the wordlines, or is
too short, could not be seen: the first power-up has nothing to clear. The case held for the plan.
The macro bench now powers the macro down after the complement's read-back, clears it, powers it
up again and reads all rows: the sequencer counts every bit of that read-out that differs from
the first one in ``macro.errors`` (a failed clear returns the written complement, 256 errors), at
every corner the function rows name. The sequencer's bench shows the count on its behavioural
macro (errors 0, 1 and 256 cases); the transistor macro bench has not completed a run yet, so
the case stands on the pending list under ``macro-bench``.

3. Noise in node volts against an offset in PMOS delvto
-------------------------------------------------------

The offset ``b`` is in mV of equivalent PMOS delvto, while ``.noise`` gives node volts; near
balance a delvto shift ``d`` moves the node difference by about ``d * gm_p / (gm_p + gm_n - gds)``,
about half of ``d``. Dividing one by the other uses about half the margin that is needed. The case
holds for the plan. The model refers the node noise to PMOS delvto by dividing the differential
node noise by the simulated change of node difference per mV of delvto at the same operating
point, after checking it against ``sqrt(kT/C)``. The rule is in the model's description; the
model is not built yet, and the case stands on the pending list under ``model-noise-units``.
