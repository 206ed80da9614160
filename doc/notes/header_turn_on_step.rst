Time step at the header's turn-on
=================================

The counting logic runs from VDDC behind the PMOS header in cells/logic_supply.spice. The power
and powerdown benches start with EN low, so VDDC starts near VSS and is charged when EN rises.

Failure
-------

The first runs stopped with "Timestep too small" a fraction of a nanosecond after EN rose: the
logic deck of the power bench at typical (trouble with node en) and the powerdown bench at fast_hot
(trouble with node iref, `signoff sim signoff/fatramp.toml powerdown --corner fast_hot`).

Cause
-----

The header charges VDDC and the 167 cells on it within about 3 ns, with a peak current of several
milliamperes, while every cell on VDDC passes through its switching threshold at once. The
trapezoidal method rang on that edge and cut the step to nothing.

Fix
---

Both decks set ``.option method=gear``, as power_row.sp already did. With it the typical logic deck
ran to its end and the powerdown bench finished in about 70 s at fast_hot.
