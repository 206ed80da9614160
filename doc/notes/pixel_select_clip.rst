Pixel: select device clipping the reset level
=============================================

The pixel resets PD to VDDH through an hv PMOS. The follower drives its source M, and the row
select NMOS, with its gate at VDDH, passes M to the column. The select device must stay in
triode over the whole PD swing, reset level included, or the column stops following PD.

Failure
-------

With a 2/0.45 um follower and a 2/0.45 um select device, both devices had nearly the same
gate-source voltage at the column current, so the select device saturated as soon as PD came
near VDDH. The reset feedthrough then lifted PD 0.16 V above VDDH, and COL clipped near 2.2 V.
The least slope dCOL/dPD over the PD swing that moves the column by 0.8 V from its reset level
was 0.085 (benches/pixel_transfer.sp, typical, schematic). A pixel 100 mV below its reset level
therefore coded about 9 instead of about 108. The conversion benches did not show it, because
their ideal code comes from the measured column step.

Fix
---

The select device is now 12/0.45 um in four fingers, and the follower 0.8/0.8 um. The hv NMOS
threshold rises by about 0.2 V from 0.45 to 0.8 um of channel length at the same gm/ID, so the
follower's source sits lower for the same PD, while the wide short select device needs the least
gate-source voltage. The reset PMOS is 0.3/0.6 um, which lowers the feedthrough to 0.08 to
0.12 V.

The slope is limited by the follower's body effect to about 0.84 at best, so the 0.95 V swing
must sit inside the plateau between the select device's knee above and the rising body effect
below. Gate area on PD costs column settling, because the follower's gate-source capacitance
couples the column back into the floating photodiode. A 2/2 um follower met the slope but left
the column 4.5 mV from its final value at the 500 ns sample (benches/column_line.sp, typical,
schematic).

Results, schematic, ``signoff sim signoff/fatramp.toml BENCH --corner CORNER``:

.. list-table::
   :header-rows: 1

   * - corner
     - PD reset level (V)
     - feedthrough (V)
     - COL reset level (V)
     - least dCOL/dPD
     - column_line settle_mv
   * - typical
     - 3.401
     - 0.101
     - 2.063
     - 0.830
     - 0.195
   * - slow_cold
     - 3.082
     - 0.082
     - 1.777
     - 0.822
     - 0.234
   * - fast_hot
     - 3.717
     - 0.117
     - 2.357
     - 0.837
     - 0.214

The reset device's leakage into PD at fast_hot rose from 0.22 to 0.71 mV/us on the 5 fF
photodiode of the column line bench (``drift_mv_per_us`` of column_line at fast_hot, schematic),
because its channel is shorter.

Wake
----

The lower gm of the follower slows the column's last approach after the CLR release lifts it
through Cs. The wake bench at typical with a 3 nA photocurrent, so that its row stays inside the
range, gave these errors of the first conversion at the 500 ns delay (schematic, ``signoff sim
signoff/fatramp.toml wake --corner typical --at iph=3n``):

.. list-table::
   :header-rows: 1

   * - pixel
     - power-down 1 us
     - power-down 50 us
     - CSB at VSS
   * - first pixel, 2/0.45 um follower
     - -2.69 LSB
     - -2.27 LSB
     - -2.17 LSB
   * - present pixel, 0.8/0.8 um follower
     - -9.15 LSB
     - -7.70 LSB
     - -6.91 LSB

A 1/0.8 um follower (slope 0.816 at slow_cold) gave -7.57, -6.35 and -5.93 LSB in the same
run, so a wider follower buys little wake time for the slope margin it costs.

With its own 4.8 nA, the bench's row now lands near full scale, because the reset level is no
longer clipped, and its signal crossing falls after the 3.4 us window, so ``tsig`` finds nothing.

Bench
-----

benches/pixel_transfer.sp holds one column with its sink fed from the bias cell's ICOL, the
1 pF line and the closed sampling switch with Cs behind it. A short transient takes the highest
PD after a reset pulse driven through a level shifter, then a DC sweep of a second pixel on the
same line gives COL against PD. The row ``pixel_transfer`` requires the least slope over the
swing that moves the column by 0.8 V down from its reset level to be at least 0.8 at every
corner.

The conversion benches set their PD levels against the new reset level, about 0.1 V above VDDH
at typical: dark 10 mV, mid 0.47 V and full well 0.82 V below it.
