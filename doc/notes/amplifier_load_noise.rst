Noise of the amplifier load bias
================================

At fast_hot the noise bench first gave 425 uV against the 400 uV limit. Adding a large bench capacitor
on VBN as an experiment cut the sampling path from 175 to 93 uV and the decision path from 244 to
152 uV, so most of that noise came through the amplifier's load bias.

Cause
-----

A current mirror passes on the relative noise of its input branch. VBN was derived from a 0.7 uA
branch (a copy of the reference diode and a PMOS mirror in weak inversion) and then multiplied by
about 7 into the 5 uA load, so the load current carried the relative noise of a 0.7 uA branch in weak
inversion. Filtering VBN is not an option, because the load must start within 200 ns of EN.

Fix
---

The branch from the reference copy runs at about 1.4 uA, the PMOS mirror devices are long
(``l=4u``, gm/ID near 8), and the VBN diode carries half the load current, so the noise is multiplied
only once by 2. The EN start-up stays within 70 ns for VBN. The sampling path is then 91 to 124 uV and
the decision path 122 to 207 uV over the corners.
