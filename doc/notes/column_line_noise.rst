Noise of the column line
========================

The noise bench drives the column from a selected pixel whose photodiode is held, with the column
sink fed from the bias cell's ICOL, so the follower, the sink and its mirror make their own noise
(`signoff sim signoff/fatramp.toml noise`, schematic). The column is held on Cs when SAM opens at
cycle 225, so the line enters a conversion at the first auto-zero sample and at that hold.

Failure
-------

With the first landing's column sink (a 1:16 mirror in moderate inversion), the line alone was
650 uV rms at fast_hot and the total 561 uV against the 400 uV limit. The column sink's current noise
reaches the line through the follower's 1/gm at the line's full bandwidth, near 5 MHz, and every
device of the mirror chain counts as many times as the mirror's ratio.

Cause
-----

Per-device spectra of the held voltage at fast_hot (the design as landed, weighted as the bench
weights them) share the line's noise as follows:

=====================================  ============
device                                 share of power
=====================================  ============
ICOL device of the bias cell (xcol)    38 %
column sink mirror (xmnd, xmpm, xmpd)  24 %
amplifier load bias feeding xcol       20 %
pixel follower                         8 to 10 %
sampling switch and the rest           10 %
=====================================  ============

Attempts
--------

All figures are the total at fast_hot from the noise bench, schematic:

1. The column sink mirror in strong inversion (``l=10u``, gm/ID near 4): 452 to 382 uV with the
   first pixel, before the slower follower and the held column.
2. The same with small gates (``l=6u``) for a fast start: 390 uV, then 496 uV once the 0.8/0.8 um
   follower (pixel slope) and the hold at cycle 225 (light during the row) landed.
3. 2 pF more on the column line: 450 uV. Rejected, because it slows the line that the wake and
   column settling rows already find too slow.
4. ICOL at 2.7 uA (xcol ``w=8u``) and a 1:2 column sink mirror: 449 uV, for about 12 uW more from
   VDDH. Not taken.

The estimate counts the line at the first auto-zero twice, once in the sampling path and once in
the difference that the hold takes, so it reads high by up to about 15 % on those two paths.

Next step
---------

The ICOL chain needs a filter that survives power-down: the sink gate and its filter capacitor
must hold their charge while EN is low, so that a corner far below 400 kHz does not cost the wake.
The row stays pending until then.
