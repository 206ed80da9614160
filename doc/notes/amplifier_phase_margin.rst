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

A 5.5 pF MIM load on Y (``xcy``) moves the crossover to about 1.5 MHz in both configurations. The
margins are then 80 degrees in conversion and 62.6 to 64.1 degrees in auto-zero over the corners
(4.5 pF gave 61 to 62 degrees). The auto-zero loop keeps a ratio of crossover to zero near
Cf / (C_Y + Cs), so more margin costs more load and a slower second auto-zero.
