Comparator output level at fast_hot
===================================

The linearity bench at fast_hot found CMP rising 22 ns before Y crossed X at every level, while at
typical and slow_cold it rose 48 to 60 ns after the crossing.

Cause
-----

The output stage is an NMOS pair with a PMOS mirror. Its output O4 can fall only to the pair's tail,
which sits a gate-source voltage below the third stage's common mode. At fast_hot that is about 0.59 V,
against an inverter threshold near VDD/2 = 0.66 V, so the inverter tripped while the pair was still
far from balance. The offset is common to both conversions, so the linearity did not show it, but the
decision no longer followed the crossing.

Fix
---

A PMOS common-source stage (``xcsp``, with a one-unit tail copy ``xcsn`` as its pull-down) follows O4
and trips near VDD - 0.4 V, inside the O4 swing at every corner, and one inverter drives CMP. The delay
from the Y = X crossing to CMP is then positive at every corner (see the linearity results).
