Phase margin of the amplifier loops
===================================

With only the comparator inputs and wiring on the amplifier output Y, the conversion loop crossed
unity gain at 4.6 MHz with 53 degrees of margin, below the specification's 60 degrees.

Cause
-----

Cf couples the input X straight to Y and gives a right-half-plane zero near gm/(2 pi Cf), about
6 to 7 MHz. With Y lightly loaded the loop crosses above that zero, because the feedback factor
Cf/(Cs + Cf) is large. Doubling the auto-zero switch made no difference, so the switch resistance
is not the limit.

Fix
---

A 4.5 pF MIM load on Y (``xcy``) moves the crossover to about 1.5 MHz in both configurations. The
margins are then 78 degrees in conversion and 61 to 62 degrees in auto-zero at every corner. The
larger load slows the second auto-zero, which leaves a constant offset of about 4 LSB at the dark
level. The offset cancels in the linearity fit and is common to every column.
