Bias start-up judged by current
===============================

The start-up bench first called the bias settled when each bias node was within 1 % of its own
value at the end of the run. 1 % of VG is 7 to 9 mV, which is 5 to 6 % of I_DIS at the sink's
gm/ID near 7, so a row converted at that time would have been 52 to 66 LSB off.

Failure
-------

The bench now reads the bias as currents, through small replicas on VG, VBN and VBC, against the
operating point with every source at its final value. With the 4.5 Mohm filter, I_DIS came within
1 % of its operating point after 195 us at typical and 206 us at slow_cold
(`signoff sim signoff/fatramp.toml startup`, schematic), past the bench's 200 us run.

Cause
-----

After IREF comes up, VG settles through the filter with a time constant of (R + 1/gm of the
reference diode) times the 5.9 pF on VG, about 30 us. I_DIS within 1 % needs VG within about 1.4 mV
of its final value, which takes more than six time constants after the initial charge.

Fix
---

The filter resistor is 3.6 Mohm (two rppd halves of ``l=3420u``). The time constant falls to about
25 us, and I_DIS settles within 1 % after 178 us at slow_cold. The reference noise at fast_hot moved
from 185.2 to 184.3 uV, because it is set by the kT/C of VG and not by the diode's share that the
filter removes. The bench also prints the time for I_DIS to come within 1e-4, 0.1 LSB of full scale
(294 us at slow_cold), which the datasheet states as the power-on time.
