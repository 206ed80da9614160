Cascode bias of the discharge sink
==================================

The sink's cascode gates VC1 and VC2 are always on and are fed from a copy of the reference current
(about 22 nA) through a PMOS mirror. The gates needed for a main-device drain of 0.30 V and a first
cascode drain of 0.42 V are, from a sweep of the cascodes at I_DIS:

=========  ========  ========
corner     VC1 (V)   VC2 (V)
=========  ========  ========
typical    0.549     0.687
slow_cold  0.637     0.774
fast_hot   0.450     0.589
=========  ========  ========

First attempt
-------------

A short diode-connected device (``w=0.15u l=8u``) at 22 nA gave VC1 = 0.26 V, so the main sink sat
at 45 mV in deep triode and I_DIS fell to a third of its value. Two stacked diodes gave the right
level at typical, but they sit in weak inversion and spread from 0.24 V (fast_hot) to 0.71 V
(slow_cold), twice the spread of the cascodes.

Fix
---

VC1 and VC2 are the gates of long diode-connected strings of 10 um units (15 and 30 units of
``w=0.15u``), fed with 44 nA from a copy of the reference current. Their overdrive tracks the
cascodes' own.

Second failure
--------------

With the hv sink of gate_leakage.rst and 22 nA in the strings, the main-device drain sat at 0.25 V,
and the top unit of each sink string was in triode (0.10 V across it against a saturation voltage of
0.125 V). The cascode and bias-string mismatch then moved I_DIS, and four mismatch samples at
slow_cold gave a full-scale gain sigma of 0.72 %, against the 0.5 % limit.

The strings now carry 44 nA, and the steering switches are 2 um wide, so that the switch on X sits in
triode and its source follows X instead of sitting a threshold below VDD. The main-device drain is at
0.37 to 0.39 V over the corners, the top unit has 0.21 V across it, and the second cascode keeps
36 mV at slow_cold. Four samples then give a gain sigma of 0.39 %.
