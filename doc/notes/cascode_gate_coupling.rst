Coupling onto the discharge cascode gates
=========================================

The crossed-corner run after the comparator output was shielded gave a linearity of 0.947 LSB at
fast_cold_low (``make crossed`` on commit 1e2f063, extracted core), a smooth bow with steps that
fell from 265.2 to 263.2 ns across the range. A deck copy of that corner with three levels (0, 0.4
and 0.8 V) put the middle level 3.86 ns (0.94 LSB) off the line through the ends, and the same deck
with the schematic core 0.90 ns (0.22 LSB).

Cause
-----

The cascode gates VC1 and VC2 of the discharge sink are fed by long diode strings at 44 nA, so
they are slow nodes. In the drawn core their wires ran beside each other (98 fF) and beside DIS
(35 fF). At each window start VC2 jumped by about 100 mV and VC1 by about 30 mV, and the main
sink's drain S0 followed VC1 from 232 to 247 mV over the next 5 us, so I_DIS drifted through the
signal window. The reset window is short and sees only the start of that drift, so the difference
of the two conversions bent. Taking every wiring capacitor of VC1 and VC2 out of the extracted
netlist changed the middle level's error to -1.23 LSB, and taking out those of VG, IREF, VBN,
VBC, ICOL and PC as well left 0.20 LSB.

Fix
---

VC1 and VC2 now run between VSS tracks in the discharge cell, the bias cell and at the top level.
The extraction gives 5.3 fF from VC1 to VC2 and 0.45 fF from DIS to VC2, and about 0.3 pF from each
of them to VSS. The three-level deck copy with this core gave 1.07 ns (0.26 LSB). DRC, LVS and
extraction of signoff/core.toml pass, and the core grew to 159,080 um2.
