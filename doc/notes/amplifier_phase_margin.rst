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

Phase wrap in the bench
-----------------------

With the cascoded load the conversion loop's DC gain rose, its continuous phase started from the
other branch, and the stability bench printed 441 degrees of margin for the conversion loop at
slow_cold (``signoff sim signoff/fatramp.toml stability --corner slow_cold``, extracted core of
35ac03b). The worst of the two loops was still right, but a wrapped phase could have hidden a
failing conversion loop. The bench now takes each loop's phase at the crossing into -360 to 0
degrees before the margin, and the same run gives 81.4 degrees in conversion and 62.3 degrees in
auto-zero.
