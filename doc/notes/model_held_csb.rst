Model agreement and the held sampling plate
===========================================

The real-number model (rtl/fatramp_column_model.sv) converts the same 17 levels as the extracted
core in the model bench, and its codes must agree within 2 LSB. The first forms of the model were
written from the conversion equation alone and missed, at typical on the extracted core.

Failure
-------

=====================================================  ==============
model                                                  worst |error|
=====================================================  ==============
equation only, one residue for both releases           5.37 LSB
with the Y-to-CSB coupling of the netlist, A infinite  9.20 LSB
with the amplifier's gain at the crossing (A = 51)     3.26 LSB
as above, discharge before the hold counted held       2.40 LSB
=====================================================  ==============

Three effects were found in the transistor runs:

- SAM opens at cycle 300, inside the signal window, and CSB is held from then on. The extraction
  has 72 fF between CSB and Y, so Y pulls the held plate up as it rises, and the plate returns that
  charge to X through Cs. This lengthens the signal conversion by 2.07 % of its signal part (4203.5
  against 4118.3 ns from 0 to 0.8 V with the capacitor taken out of the netlist).
- X moves by 1/A of Y, and the held plate follows X through Cs. This shortens the conversion by
  about 1 %. The gain near the crossing (51) left the model 0.15 % slow at full scale, because the
  amplifier's gain falls at low Y.
- The first auto-zero is released while the clear (cycles 132 to 190) and the wake transient still
  act, so its residue differs from the second one by about 6 fC (5.4 LSB at the dark level).

Fix
---

The model holds CSB once SAM opens and divides every charge on X by
1 + Cs (C_YC - Cs/A) / (C_CSB Cf'), with the capacitors of the run's netlist and A the secant gain of
the open amplifier over a full-scale swing of Y, from a DC sweep of the extracted core. Each release
has its own residue, taken from a dark row on the extracted core whose second auto-zero is moved to
cycle 480. With these, the worst error at typical is 0.44 LSB.
