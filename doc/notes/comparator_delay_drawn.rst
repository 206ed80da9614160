Comparator delay in the drawn core
==================================

On the schematic the linearity bench measured a comparator delay of 59.1 ns at typical. On the
extracted core of commit 38982b4 it measured 89.2 ns at typical and 101.4 ns at slow_cold, above
the 100 ns that the architecture allows for t_d. Both runs were
``signoff sim build/scratch/fatramp_drawn.toml linearity --corner CORNER``, with a scratch copy of
``signoff/fatramp.toml`` that lists core as a leaf with its layout.

Cause
-----

The schematic carried 10 fF of wire estimate on each of the comparator's internal nodes. The
extraction gave 35 to 39 fF on A1M, A1P, A2M, A2P, A3M and A3P, and about 16 fF of it lay between
the two nets of each pair (17 fF from A1M to A1P), from their Metal3 tracks side by side. A
capacitor between the outputs of a differential stage loads it twice in differential mode.

Fix
---

The six differential nets run between empty tracks and keep an empty place beside their spines
(commit 78c0ded). A1M then carries 26.5 fF in all and 3.7 fF to A1P, and the comparator cell grew
from 135 to 166 um in height. The delay at slow_cold came down to 91.7 ns, with an INL of
0.127 LSB, on the extracted core.
