Second auto-zero after a full signal window
===========================================

The reset conversion starts from the second auto-zero (cycles 1510 to 1570), which follows a signal
window that leaves Y anywhere between the auto-zero level and VDD, depending on the signal. CLR holds
Y low for the first 15 cycles with the auto-zero switch closed, and the loop then settles for 180 ns.

Failure
-------

With a 0.3 um clear device the slow_cold linearity bench gave an INL of 0.34 LSB, and the reset
conversion time moved by 11.5 ns (2.9 LSB) from the dark to the full-scale level. At the release of
CLR, X was 0.550 V after a dark row and 0.517 V after a full-scale row, and 180 ns of settling at a
loop crossover near 1.5 MHz left 1.3 mV of that difference at the release of AZ. Neither the sink
gate nor the reference moved.

Fix
---

The clear device is 0.6 um wide (``xclr``). It overrides the diode-connected input device within the
60 ns window, so X and Y start the settling from the same level after every row. The remaining
difference at the release of AZ is 0.07 mV at slow_cold. The stronger clear costs about 3 uA of
supply current averaged over the row. The auto-zero switch is not the limit, since doubling it did
not change the settling.
