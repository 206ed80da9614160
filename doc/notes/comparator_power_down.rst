Comparator current in power-down
================================

The first powerdown run at fast_hot measured 101 uA, against a 1 uA limit.

Cause
-----

With the tails off, the rppd loads pull both inputs of the output stage to VDD, so both devices of
its pair conduct from D4 through the floating tail node to O4. O4 was clamped to VSS in power-down,
so the PMOS mirror drove about 100 uA through the pair into the clamp.

Fix
---

O4 is now held at VDD in power-down (``xoff``, a PMOS), so neither the mirror nor the pair has a
voltage across it, and a second PMOS (``xoffc``) holds the level-shift node high so that CMP stays
low. The analog part of the column then draws 0.71 uA at fast_hot (powerdown bench).
