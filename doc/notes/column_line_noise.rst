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

The estimate counted the line at the first auto-zero twice, once in the sampling path and once in
the difference that the hold takes. The charge that a conversion drains holds the line's change
from the first auto-zero to the hold, and the level of X that each auto-zero leaves, so the sampling
path now takes the noise of X alone with the auto-zero switch closed, and the line enters through
the column path only. At the second auto-zero the column is already held on Cs. On commit 80afb36
with that deck change, ``signoff sim signoff/fatramp.toml noise --corner slow_cold,typical,fast_hot``
gave the following (schematic, uV rms, full scale):

=========  ========  ======  ====  =========  ========  =====
corner     sampling  column  sink  reference  decision  total
=========  ========  ======  ====  =========  ========  =====
slow_cold  104.5     201.0   149.9 162.3      82.9      327.1
typical    120.2     230.1   169.5 174.7      107.0     371.6
fast_hot   141.0     257.3   191.5 184.3      152.8     424.4
=========  ========  ======  ====  =========  ========  =====

The sampling path read 299.4 uV at fast_hot before the change, and the voltage of CSB alone, with
the same switches, reads 358.2 uV.

5. ICOL doubled (xcol ``w=4u``) with a 1:4 column sink mirror (xmpd, xmpm and xmnd ``w=0.6u``),
   about 2 uW more from VDDH: column path 236.5 uV and total 413.0 uV at fast_hot, 364.5 uV at
   typical (same command with ``--corner fast_hot,typical``). The VBN share does not fall, since
   xcol's transconductance doubles as the mirror ratio halves. Not taken.

Next step
---------

The ICOL chain needs a filter that survives power-down: the sink gate and its filter capacitor
must hold their charge while EN is low, so that a corner far below 400 kHz does not cost the wake.
Holding the sink gate on a capacitor from the end of one row to the column hold of the next would
remove the ICOL chain's noise from both samples, but the held charge leaks away in a long
power-down, and the first row after it would start with no sink current. The wake row's case that
starts in power-down holds the design to that, so a hold needs a refresh from the always-on
reference before it can be taken. The row stays pending until then.

Fix
---

The column sink's gates are now held on capacitors from wake to the column hold and track an
always-on replica otherwise (``column_sink_hold.rst``). The ICOL device, the mirror and VBN no
longer reach the line between the two samples. The noise bench holds the gates as the row does: a
bench inductor keeps each at its replica's level in the operating point and cuts it off above
0.2 Hz. The kT/C of the held gates is frozen before the first sample, so only the change of the
line's response between the reset and full-scale levels enters the estimate (the ``hold`` path).
The bench also gives the first row after a long power-down, with the gates at the level of the
power-down operating point.

``signoff sim signoff/fatramp.toml noise --corner typical,slow_cold,fast_hot`` on commit 039232b
(schematic, uV rms, full scale):

=========  ========  ======  ====  ====  =========  ========  =====
corner     sampling  column  hold  sink  reference  decision  total
=========  ========  ======  ====  ====  =========  ========  =====
slow_cold  91.3      96.9    0.9   149.9 162.3      82.9      270.9
typical    108.2     109.5   1.5   169.5 174.7      107.0     307.2
fast_hot   127.4     124.2   2.5   191.5 184.3      152.8     354.5
=========  ========  ======  ====  ====  =========  ========  =====

The first row after a long power-down gives the same totals, because the replica's level does not
depend on EN. The column path is 124 uV at fast_hot against its 110 uV line, as the sink now runs
at 11 uA (``column_sink_hold.rst``), and the total stays within the 360 uV target.

At the crossed corners the decisions' operating point failed (slow_hot_high) or fell back to a
transient one (fs_high) once the sink was cut after the column hold, because the sampling switch
is open there and the line then rests on the follower's leakage. The bench ties the sink's SAMHB
low, as while SAM is high, so the line keeps its current in every configuration. A held gate's
gain far above the sink's transconductance over the follower's (2 V/V) is now refused, since
only a failed operating point gives one.
