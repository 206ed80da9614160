Time step of the co-simulated conversion benches
================================================

A 250 MHz pulse source for the clock made the whole column take about 30 time points a cycle,
because ngspice cuts its step at each corner of a pulse, and each time point costs about 10 ms
with the column's PSP devices. One microsecond took 2 minutes, so the three-row bench would have
needed about 50 minutes.

Fix
---

The bench clock is a smooth source with 175 ps edges (10 to 90 %) through 200 ohm, which has no
breakpoints, and the maximum step is 1 ns. The adc_bridge samples the clock at every time point,
so each edge is seen within one step, and a cycle costs about 5 time points. The edge times of
the clock and of CMP are then known to within 1 ns, a quarter of an LSB, which the 5 % FS limit
of the conversion rows tolerates. The three-row bench takes about 8 minutes.
