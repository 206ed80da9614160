Comparator noise at the decisions
=================================

The comparator is three resistively loaded NMOS pairs and an output stage. Its noise bandwidth was
first set by a 180 fF load on the first stage, and the decision noise, referred to the converter
input, was 285 uV rms for the two decisions together.

Causes
------

The first-stage pole did not limit the noise of the second and third stages, which is white up to
their own poles near 20 MHz. The noise bandwidth measured from Y - X to the third stage was 22 MHz.
A dc offset from junction leakage through the 1 Gohm bias path of the noise bench also held the
third stage partly in limiting, so its gain read 40 instead of 127.

The first-stage pair (2 um2) added flicker noise that the 5.5 us spacing of the two decisions does
not remove.

Fixes
-----

The bandwidth-setting capacitors are on the third-stage outputs, so that every stage is filtered.
At 350 fF they gave a noise bandwidth of 3.4 to 4.9 MHz over the corners. They are now 700 fF, and
the first stage runs at twice the current, for the charge frozen on X
(``sampled_charge_noise.rst``). The first-stage pair is 10 um2 (``w=10u l=1u``). The noise bench
biases the conversion loop through 100 Mohm and reads its gains at 100 kHz. Together with the load
bias fix of amplifier_load_noise.rst, the decision noise was 122 to 207 uV over the corners.
