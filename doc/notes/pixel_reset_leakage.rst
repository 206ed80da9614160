Pixel: reset device leakage and feedthrough
===========================================

The pixel resets its photodiode node PD to VDDH through an hv PMOS. While the
row is read, this device is off with its gate at VDDH, and PD floats.

Failure
-------

With a 0.5/0.4 um reset PMOS, its off-state leakage at fast_hot charged a 5 fF
photodiode at about 2 mV/us. In benches/column_line.sp the column then rose by
2.7 mV between the signal sample at 500 ns and 2 us, which looked like a
settling error of 3.5 LSB.

Fix
---

The reset PMOS is now 0.3/1 um, which cuts the leakage by about 8x (0.22 mV/us
on the column at fast_hot). The line bench fits a straight line through the
column voltage at 1.0 and 2.0 us after enable and reports the settling error
against that line, so the remaining leakage drift is printed apart
(``drift_mv_per_us``) and does not count as settling.

Remaining effect
----------------

When RSTB rises at the end of the pixel reset, the gate feedthrough lifts PD
about 0.17 to 0.29 V above VDDH. The reset PMOS drain junction is then forward
biased, and PD falls back at about 20 mV/us at typical, so the reset level on
the column drifts down by a few mV during a conversion. The drift is the same
for every row timing and cancels in the wake comparison, but it enters the
measured column step of the conversion benches.
