Model agreement: the held sampling plate and the discharge current after the wake
================================================================================

The real-number model (rtl/fatramp_column_model.sv) converts the same 17 levels as the extracted
core in the model bench, and its codes must agree within 2 LSB. The first forms of the model were
written from the conversion equation alone and missed.

Failure
-------

Worst |model - transistor| at 17 levels, extracted core (`signoff sim signoff/fatramp.toml model`):

==========================================================  ==========  ==========  ==========
model                                                       typical     slow_cold   fast_hot
==========================================================  ==========  ==========  ==========
equation only, one residue for both releases                5.37 LSB
held CSB with C_YC of the netlist, A infinite               9.20 LSB
A from the ramp near the crossing (51)                      3.26 LSB
discharge before the hold no longer counted as held         2.40 LSB
A as the DC secant over a full-scale swing, DC I_DIS        0.44 LSB    1.16 LSB    2.66 LSB
I_DIS from a row with X and Y held at the auto-zero level   3.91 LSB                1.72 LSB
==========================================================  ==========  ==========  ==========

Four effects were found in the transistor runs:

- SAM opens at cycle 300, inside the signal window, and CSB is held from then on. The extraction
  has 72 fF between CSB and Y, so Y pulls the held plate up as it rises, and the plate returns that
  charge to X through Cs. At typical this lengthens the signal part of the conversion by 2.07 %
  (4203.5 against 4118.3 ns from 0 to 0.8 V with that capacitor taken out of the netlist).
- X moves by 1/A of Y, and the held plate follows X through Cs, which shortens the conversion by
  about 1 %. The amplifier's gain falls at low Y, so the gain near the crossing (51 at typical)
  overstated it. The DC secant over a full-scale swing is 43.7.
- The first auto-zero is released after the wake and the clear during the pixel reset (cycles 132
  to 190), so its residue differs from the second one's by about 6 fC (5.4 LSB at the dark level).
- I_DIS is not its DC value during a row. At the wake X falls from its power-down level (1.12 V at
  typical, 1.28 V at fast_hot) to the auto-zero level and COL rises from VSS. Both steps couple
  into the sink's filtered gate (the extraction has 12.8 fF from X to VG and 2.9 fF from CSB to
  IREF), and the filter's time constant is longer than a row. A row on the core with X and Y held
  at the auto-zero level from the start read a current 0.42 % above DC at typical, too high because
  it left out the steps.

Fix
---

The model holds CSB once SAM opens and divides every charge on X by
1 + Cs (C_YC - Cs/A) / (C_CSB Cf'), with the capacitors of the run's netlist and A the DC secant
gain of the open amplifier over a full-scale swing of Y. Each release has its own residue, taken
from a dark row on the extracted core. I_DIS is the mean current into X from the dark row's
crossing to the end of the signal window, in a row on the core where X, Y and COL make the wake
steps of a real row. The figures after the fix are in doc/model_sweep.rst.
