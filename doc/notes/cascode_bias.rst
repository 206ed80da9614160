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
``w=0.15u``), fed from a copy of the reference current. Their overdrive tracks the cascodes' own. With
the hv sink (see gate_leakage.rst) the main-device drain stays between 0.25 V (slow_cold) and 0.27 V
(fast_hot), and it moves by less than 0.1 mV for any X above 0.45 V.
