Operating point of the conversion benches
=========================================

The first linearity run coded 0.4 V as a crossing after the end of the signal window. The sink gate
VG started at 0.30 V instead of 0.46 V and was still rising through the row.

Cause
-----

In power-down the auto-zero switch and the sampling switch are open, so the summing node X and the
Cs bottom plate have no DC path. The operating point failed in gmin stepping and in source stepping,
and ngspice went on from a transient operating point in which the reference filter (a time constant
near 20 us) had not settled.

Fix
---

The benches hold SAM and AZ high for the first 20 ns, so that the operating point has no floating
node, and release them before the row starts at 100 ns. The operating point then converges by
dynamic gmin stepping and VG starts at its settled value.

Whole-column benches
--------------------

The conversion benches take their controls from the co-simulated logic, which holds every control
low until its reset ends, so SAM and AZ cannot be held high at the start. At slow_cold the operating
point failed, and the transient operating point that ngspice fell back on ignored the photodiode
levels set by ``.ic``. The full-well pixel started at 0.2 V instead of 2.18 V and coded 0.

The column rig (``benches/column_rig.sp``) and the power row now set ``.ic`` on X and on the Cs
bottom plate, the two nodes that float in power-down, as a previous row would leave them. The
operating point then converges by dynamic gmin stepping at every corner and the photodiodes start
at their set levels. The full-well row codes within 1.4 % FS at slow_cold (convert_full).
