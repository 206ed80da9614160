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

Auto-zero kick
--------------

The 6.7 fF that was left still mattered, and not after the crossing. During each auto-zero X and Y
are tied, the comparator sits at its threshold, and with CMP coupled onto X it toggles by itself.
The level of CMP at the moment AZ opens then decides how much charge the next CMP edge takes from X,
and that varies from one input level to the next. In the deck copy of linearity at slow_cold on
commit 4fccd6d, CMP was at 0.00, 0.79 and 1.08 V at the end of the first auto-zero for the 0.30,
0.35 and 0.40 V levels. The analog crossing then stepped by 262.7 and 247.5 ns instead of about
262 ns each, and the comparator delay stayed at 92.9 ns. A kick of 6.7 fF x 1.08 V is 7.2 fC, which
is 25 ns of discharge at 0.29 uA. This was the cause of the 2.12 LSB linearity and the 2.24 LSB
offset sigma at slow_cold on the extracted core.

CMP's track at the top level and OUT's inside the comparator now run between two VSS tracks that
are tied to the VSS spine (``shielded`` in layout/draw.py) instead of two empty ones. The
extraction gives 0.10 fF from CMP to X. With commit 80afb36, ``signoff sim signoff/fatramp.toml
linearity --corner slow_cold`` gave 0.379 LSB with every step between 261.7 and 262.2 ns, and
``signoff sim signoff/fatramp.toml matching --corner slow_cold --samples 20`` gave an offset sigma of
0.405 LSB and a gain sigma/mean of 0.0036. DRC, LVS and extraction of signoff/core.toml still pass,
and the area grew from 135,285 to 136,241 um2.

Output held during auto-zero
----------------------------

The stop latch put CMP's wire into the discharge cell, where it crosses X, and the extraction gave
0.22 fF from CMP to X in place of 0.10 fF. The toggling during each auto-zero then showed again in
the linearity bench at slow_cold (``signoff sim signoff/fatramp.toml linearity --corner
slow_cold``, extracted core of 2466f56): every step between levels was 262.0 to 262.1 ns except the
last, from 0.75 to 0.8 V, which was 261.3 ns, and the INL was 0.175 LSB. A kick of 0.22 fF x
1.08 V is 0.24 fC, 0.74 ns of discharge at 0.32 uA, and it follows CMP's level at the release of AZ.

The comparator's output buffer is now a NOR with AZ (``xb2a``, ``xb2q``), so CMP is held low
through every auto-zero and no longer toggles while X and Y are tied. Its level at the release is
the same after every row, and what kick remains is the same at every level and cancels in the code.
The same bench on a8abd04 gave every step between 261.9 and 262.2 ns and an INL of 0.034 LSB. The
logic counts CMP only inside DIS, which never overlaps AZ, and in power-down CMP was already low.
