Comparator output coupling in the drawn core
============================================

With the layout of commit 3eab584, ``signoff run signoff/core.toml`` passed, but the startup bench
took 572 s at typical against 37 s for the earlier layout, which is far over the bench's CPU
budget. The slow_cold and fast_hot runs took about 30 s each.

Cause
-----

The startup deck holds AZ low, so X floats on its capacitors while the bias starts. From about
83 us on, the amplifier had settled with X and Y both at 0.846 V, the comparator's input was near
zero, and CMP toggled 76 times between 83 and 92 us while X moved by 8 mV (a rerun of the
extracted deck to 92 us with CMP, X and Y saved). Each CMP edge kicks X through the wiring, so the
comparator kept itself toggling, and every edge forced short time steps. The extraction gave
18.1 fF from CMP to X, mostly from long parallel Metal3 tracks in the top-level channel, where the
tracks were on a 0.9 um pitch.

Fix
---

CMP's track at the top level, and OUT's inside the comparator cell, each run between two empty
tracks, and their spines keep an empty place on each side. CMP to X is then 6.7 fF, and the whole
run of ``signoff/core.toml`` at commit 78c0ded took 66 s, 62 s of it in the startup bench at the
three corners (59 s at typical). In a conversion a kick of 6.7 fF x 1.2 V moves X by about 1.8 mV
on the 4.5 pF of Cs and Cf, after the crossing that is counted. Note that the startup deck still
leaves the comparator at its threshold, so its run time depends on this coupling.
