Bow of the signal conversion
============================

The signal conversion drains X with I_DIS until Y returns to its auto-zero level. CSB, the bottom
plate of Cs, follows the column until the column hold at cycle 300, 70 cycles after the signal
window opens, and is held from then on so that light on the pixel during the row no longer moves
the conversion ("Overexposed pixel lit during the row").

Failure
-------

At slow_cold the linearity bench gave an INL of 0.42 LSB on the extracted core of 25d7e5b, up from
0.29 LSB at 45009a9, as a smooth bow with its peak at mid-scale (0.23 LSB at typical, 0.19 LSB at
fast_hot). T_sig alone came 1.32 ns (0.32 LSB) late at mid-scale against its end points, while the
difference that Cs holds was linear to 0.1 LSB and the comparator's delay was the same at every
level.

Mechanism
---------

Copies of that run's linearity deck at slow_cold (extracted core) were rerun at 0, 0.4 and 0.8 V
with a 0 V source in series with each transistor of the steering pair and with CSB, X, Y, VG, VC1,
VC2 and the sink's internal nodes saved.

The sink is not the cause. The current through ``xon`` rose from 320.49 nA at 1.2 us to 320.57 nA
at 4.5 us, and at any given time it was the same at all three levels to within 0.02 nA. VG, VC1 and
VC2 moved by less than 0.1 mV over the window.

The held plate is. From the column hold to the crossing, CSB moved with X and Y as a capacitive
divider, and CSB - 0.908 X - 0.0221 Y stayed constant to within 0.02 mV in each run. At the
crossing X and Y are at their auto-zero level at every level, so CSB at the crossing, and with it
the charge left on Cs, is fixed by the state at the hold. That state was not linear in the input.
At the hold Y was still on its way up from its start level (0.61, 0.42 and 0.23 V), and X sat above
its auto-zero level by Y's offset divided by the amplifier's gain: 0.63705, 0.64114 and 0.64575 V,
0.26 mV off the straight line at mid-scale. The held plate carried 0.908 of that into the crossing,
0.24 mV on Cs, which is 0.36 fC or 1.1 ns of the 1.39 ns mid-scale deviation that these runs gave.

The amplifier's gain changed with Y because its NMOS load ran at 12 um / 2 um with Y as its
drain: the load current rose from 4.7 uA to 6.0 uA as Y rose from 0.19 to 0.64 V at slow_cold, and
with it the input device's gm. An open-loop sweep of X (amplifier and bias alone, schematic) gave a
gain of 33.7 at 0.45 V below the auto-zero level and 43.7 at it, and X bent by 0.33 mV from the
straight line over Y's range at the hold (0.22 mV at typical, 0.09 mV at fast_hot, where the input
device's own output resistance near VDD - vsg set the bend, of the other sign).

Measures compared
-----------------

Each measure was run on the same deck copies or on the linearity bench at slow_cold.

.. list-table::
   :header-rows: 1

   * - measure
     - result
     - why not taken, or taken
   * - no column hold (SAM held to cycle 1500)
     - mid-scale deviation 1.394 ns down to 0.088 ns (extracted core)
     - confirms the mechanism; the hold is needed for a pixel lit during the row
   * - 1.5 pF hold capacitor on CSB to VSS
     - 0.414 ns (extracted core)
     - the line then carries 4 pF, and column settling at fast_hot was 2.41 mV against 0.39 mV
   * - load 12 um / 8 um with its diode 6 um / 8 um
     - INL 0.365 down to 0.196 LSB (schematic)
     - four times the gate on VBN: wake at slow_cold 440 ns against 350 ns (schematic)
   * - load 6 um / 8 um with its diode 3 um / 8 um
     - 0.169 LSB (schematic)
     - wake 397 ns (schematic)
   * - cascoded load, 14 um / 2 um under 24 um / 0.5 um, input device 64 um / 1 um
     - 0.081 LSB at slow_cold, 0.100 LSB at fast_hot (schematic)
     - wake 369 ns (schematic)
   * - the same with a 16 um / 2 um load
     - see Results
     - taken; wake 350 ns (schematic), as before the change

A cascode with the 12 um load drew 1.5 uA less than the 5 uA of old, because the load then sees
0.12 V in place of Y, and the lower gm slowed the auto-zero settling after wake to 408 ns. A 14 um
load gave 369 ns, and the 16 um one, about 5.5 uA, gives back the 350 ns of old (wake, slow_cold,
schematic, the long power-down case). The 1 um input device keeps its own output resistance high
near the top of the swing, which set the bend at fast_hot once the load was cascoded (open-loop
bend 0.15 mV with the 0.5 um device, 0.09 mV with the 1 um one).

Fix
---

The amplifier's load, 16 um / 2 um, is cascoded (``xmnc``), its gate VCN 90 mV above VBN from 2 uA
in a 45 kohm rppd (``xrcn``) between the mirror and its diode, and the input device is 64 um /
1 um. The open-loop gain is 150 to 300 over the swing at every corner, and the bend of X over Y's
range at the hold is 0.045 mV at slow_cold, 0.054 mV at typical and 0.090 mV at fast_hot (open-loop
sweeps of the amplifier with its bias, schematic).

Results
-------

``signoff sim signoff/fatramp.toml linearity`` on the extracted core of commit 35ac03b, before the
stop latch, gave an INL of 0.105 LSB at slow_cold, 0.034 LSB at typical and 0.062 LSB at fast_hot
(0.420, 0.228 and 0.185 LSB before the change). T_sig alone bent by 0.062 LSB at slow_cold. With
the stop latch the slow_cold INL first read 0.175 LSB, from a kick of the comparator's output onto
X at the release of auto-zero that the latch's wiring made larger; holding that output low during
auto-zero removed it (``comparator_output_coupling.rst``), and the final figures are those of the
README's results table and of doc/crossed_corners.rst (at most 0.111 LSB at the eight crossings).

The other rows moved as follows on the same extracted core (``signoff sim`` at each corner, commit
35ac03b, against the CI run of beaf6a4): stability 62.3 to 64.5 deg (63.2), noise at fast_hot
360.1 uV (354.5), wake at slow_cold 448 ns (433), model agreement at slow_cold 0.51 LSB (1.0),
power-down 0.768 uA (0.768). Noise rose because the cascode and the larger load add to the
sampled noise of the auto-zero (134 uV against 115 uV with a long load alone).

The gain that no longer varies is also higher, so X at the hold is closer to its auto-zero level
and no longer moves the held plate against the charge that Y couples onto it (about 40 fF in the
capacitor array). The V-T gain is therefore about 1 % higher than before, 4.08 to 4.10 ns per LSB
on the extracted core, and the full-well conversion error is 2.3 to 3.1 % FS at the locked corners
and at most 3.35 % FS at the crossings, against 5 % FS. That coupling is a fault of the present
drawing (J3), which the column strip removes.
