Column line: settling from above after the CLR release
======================================================

The column line is held at VSS in power-down, so the pixel follower settles it
from below at wake. With COL rising, the follower supplies the charge and the
line settles within 2 uV by the 500 ns signal sample at every corner
(benches/column_line.sp).

Failure
-------

In the whole column, the release of CLR lets the summing node X rise by about
0.28 V to its auto-zero level. Through Cs this lifts COL by 0.07 to 0.1 V, and
the line must then settle from above, where the follower is cut off and only
the sink current discharges the line. With a 5 uA sink, COL was still 5 mV
high 300 ns after the release, and the signal conversion at the nominal
500 ns delay was 9 LSB short of the conversion with a 1.5 us delay (wake
bench, typical).

A wider follower did not help, because its gate-source capacitance couples
COL back into the floating photodiode node and cancels much of the added gm.

Fix
---

The sink mirror ratio was raised from 1:8 to 1:16, about 10 uA on the line
with the core's 0.75 uA at ICOL. The error at 500 ns fell to 2.5 LSB. The
remainder comes from the same CLR kick and from the slow tail of X during
auto-zero (time constant near 70 ns), which are set in the core.
