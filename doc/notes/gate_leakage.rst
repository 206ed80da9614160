Gate leakage of the sink and its reference
==========================================

With thin-oxide (sg13_lv_nmos) strings for the sink and the reference diode, the linearity bench at
fast_hot measured a V-T gain of 4.39 ns per LSB, 9.7 % above the 4 ns design value, and the full-scale
conversion ran past the end of the 1280-cycle signal window, which gave an INL of 11.7 LSB. At typical
the gain was 3.4 % high.

Cause
-----

Each 13 um2 lv unit leaks about 65 pA of gate current at fast_hot (0.4 V gate, 85 C). The sink and
the diode have about 680 um2 of gate in all, so several nA of the 66 nA reference went into gates
instead of the diode, and the sink's share flowed through the 3 Mohm filter resistor and pulled VG
7 mV below the diode's gate. At gm/ID near 7, both effects lower I_DIS.

Fix
---

The sink strings, the reference diode and the two copies on its gate (cascode bias and enabled
mirrors) are sg13_hv_nmos, whose gate current is zero in the models. At gm/ID near 7 they need about
5 times the W/L of the lv units. The strings are 2 x 9 and 18 units of ``w=4.2u l=10u`` (756 um2 each),
twice the area that matching needs, which lowers the flicker noise of the reference. The diode now
carries IREF exactly at every corner, VG equals the diode's gate, and I_DIS is within 0.3 % of
4 x IREF at every corner. Note that the IREF pin now sits at 0.73 to 0.92 V (fast_hot to slow_cold),
which leaves the reference source 0.16 V of compliance at slow_cold.
