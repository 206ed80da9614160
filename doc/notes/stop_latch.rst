Stop latch in the discharge cell
================================

A latch beside the steering pair of the discharge cell ends every conversion t_d after its
crossing. The first rise of CMP while DIS is high sets it, and it then steers I_DIS from the summing
node X into the dump until DIS falls. The sequencer's DIS is still the count window, the column
logic is unchanged, and the latch needs no clock.

Failure
-------

Without the latch the discharge ran on after the crossing until the window closed. At slow_cold a
dark row ended its signal window with Y at 1.035 V, near the 1.08 V rail, and X 24 mV below its
auto-zero level of 0.642 V, while a full-well row ended with Y 27 mV past that level. The second
auto-zero therefore started from a state that depended on the signal. The linearity bench at
slow_cold gave T_rst of 626.245, 626.448 and 627.186 ns at 0, 0.4 and 0.8 V, a spread of 0.941 ns
over the 17 levels, or 0.23 LSB of the INL.

The linearity bench now prints that spread (``trst_spread_ns``), and the project row
``reset_time_spread`` in ``signoff/fatramp.toml`` holds it within 0.2 ns at every corner.

Circuit
-------

The latch is four static NAND gates and the inverter that was already there, all on VDD.

======  ===============================  ==============  =====================================
node    gate                             in power-down   drives
======  ===============================  ==============  =====================================
SN      NAND(CMP, DIS)                   high            sets the latch
STOP    NAND(SN, STOPB)                  low             STOPB
STOPB   NAND(DIS, STOP)                  high            STOP, DISN
DISN    NAND(DIS, STOPB)                 high            xdump, and the inverter to DISQ
DISQ    NOT DISN                         low             xon
======  ===============================  ==============  =====================================

While DIS is low, STOPB is high and STOP low, so DISN keeps the current in the dump. When DIS
rises, DISN falls as before and the current drains X. CMP's first rise pulls SN low, STOP rises,
STOPB falls and DISN returns the current to the dump, where it stays after CMP falls again, until
DIS falls. With the comparator delay of 95.7 ns at slow_cold on a ramp of 0.09 V/us, Y parks
10.6 mV past its auto-zero level, and X within 0.3 mV of it, after every signal level.

The latch switches once in a window, so its devices are sized for leakage and for CMP's load, not
for speed. The operating point of single devices at fast_hot gave these currents, with the device
off and 1.32 V from drain to source, or in the last row on with 1.32 V on its gate.

========================  ============  ======================================
device                    leakage       note
========================  ============  ======================================
lv pmos 0.3/0.13 um       1.6 nA
lv pmos 0.3/1 um          0.08 nA
lv nmos 0.3/0.13 um       0.53 nA
lv nmos 0.3/0.5 um        5.6 nA        the kit's lv nmos leaks more when longer
lv nmos 0.3/2 um, on      3.6 nA        gate current with 1.32 V on the gate
========================  ============  ======================================

STOP is the only latch node held low in power-down, so its two pmos (``xst3``, ``xst4``) are 1 um
long. Every nmos is 0.3/0.13 um. The nmos that are off in power-down sit in stacks of two, except
the DIS device of the DISN gate, which takes the place of the former inverter's. CMP drives one
0.3/0.13 um nmos and one 0.3/0.13 um pmos gate.

Alternatives
------------

============================================  =====================================================
alternative                                   why not
============================================  =====================================================
stop from the column logic, which gates DIS   needs the 250 MHz clock, changes the column logic,
with the synchronized CMP                     and the core benches, which have no logic, would not
                                              see it
AND of DIS and the inverse of CMP, no memory  after the stop Y rests at the comparator's threshold,
                                              so the comparator would toggle and resume the
                                              discharge, and each CMP edge kicks X
end the window at the crossing in the         the crossing depends on the signal, and the
sequencer                                     sequencer serves every column
stronger clear or longer second auto-zero     treats the symptom; the 0.6 um clear already costs
                                              3 uA and the row has no cycles to spare
dynamic stop node, precharged while DIS is    fewer devices, but the node must hold for up to
low                                           5 us on its leakage at fast_hot
============================================  =====================================================

Cases
-----

=============================================  ==============================================  =========================
case                                           run                                             result
=============================================  ==============================================  =========================
comparator never trips in the signal window    ``convert_over`` at every corner, 0, 3 and      code 1023 in all nine
(overexposed row)                              20 nA of light
comparator already high when DIS rises         scratch copy of ``convert_full``, column        code 0, VALID high;
                                               forced 0.5 V above its reset level until        X flat through the
                                               cycle 132, typical                              signal window
first row after a long power-down              ``wake`` at every corner                        346, 433 and 344 ns
power-down                                     ``powerdown`` at fast_hot                       0.7684 uA
=============================================  ==============================================  =========================

In the second case CMP is high from the pixel reset on, the latch sets as DIS rises, and the
discharge never reaches X. The reset conversion that follows crosses as in any row, so the code is
N_sig - N_rst below zero and clamps to 0. The former circuit coded the same row 0 as well. The
scratch run used a copy of ``signoff/fatramp.toml`` whose ``convert_over`` bench pointed at the
copied deck (``signoff sim build/scratch/under/fatramp_under.toml convert_over --corner typical
--at iph=0``); neither file is committed.

Layout
------

The discharge cell's second and third rows hold the latch next to the DIS buffer (14 devices, 199
to 213 in the LVS match), with the new 0.3/1 um pmos in ``layout/parts.py``. CMP is a port of the
cell and runs between VSS tracks. The first layout kept these rows at the left end, under the
sink strings, and every spined net ran about 450 um to the spines at the right. CMP then carried
211 fF (89 fF before), 0.42 fF of it to X, and the linearity bench at slow_cold gave a T_rst
spread of 0.032 ns but an INL of 0.542 LSB (see Results). The rows now end at the right, beside
the spines (``right=True`` in ``layout/draw.py``).

=====================================  =============  ==============
extracted                              before         with the latch
=====================================  =============  ==============
CMP, total                             88.6 fF        145.3 fF
CMP to X                               0.10 fF        0.22 fF
CMP to VC1, to VC2                     0.04 fF        0.19 fF
DISN to S0                             0.60 fF        1.59 fF
core area                              164,696 um2    176,468 um2
=====================================  =============  ==============

Most of CMP's added load is the core's CMP spine, which now runs down to the discharge cell
between its two VSS shields. The comparator's delay grows by 0.5 to 0.9 ns, which cancels in the
code. Inside the cell, CMP's two tracks cross the spines of IREF, VG, X, VC1 and VC2 on their way
to CMP's own spine at the right, which gives about 0.1 fF to each. A trial with CMP's spine placed
first in the cell gave 0.185 fF to X (Magic extraction of the trial layout alone) and was not
taken. ``make layout`` and ``signoff run signoff/core.toml --only
lock,drc,lvs,pex,lef,spec,rebuilt,goals,faults -j 2`` ended SIGNOFF PASS: no DRC violation, 213
devices and 11 ports matched, the start-up row met at every corner and the layout fault caught.

Model
-----

The real-number model stops its discharge once CMP is high in a window and resumes it only after
DIS has fallen. The model bench's sink run (``benches/model_sink.sp``) now takes DIS from the row's
phase table, so that the latch starts cleared, and holds Y 10 mV below X, so that CMP stays low
and the current stays on X. I_DIS moved by 0.001 % at slow_cold.

Results
-------

Every run was ``signoff sim signoff/fatramp.toml BENCH --corner CORNER`` on the extracted core, one
ngspice run at a time (``LINEARITY_PROCESSES``, ``MODEL_PROCESSES`` and ``WAKE_PROCESSES`` set to
1), except matching, which ran two samples at a time (``--samples 20 -j 2``). Before is commit
f19f175 (the bench change alone), after is commit 2e7bb47. CPU is user plus system time by
``/usr/bin/time``.

=================================  =========  ==========  ==========  ==========  ==========
figure                             corner     before      after       CPU before  CPU after
=================================  =========  ==========  ==========  ==========  ==========
linearity INL (LSB)                typical    0.2278      0.2046      223 s       238 s
linearity INL (LSB)                slow_cold  0.4195      0.4383      330 s       321 s
linearity INL (LSB)                fast_hot   0.1853      0.1997      201 s       218 s
T_rst spread (ns)                  typical    0.1091      0.0645
T_rst spread (ns)                  slow_cold  0.941       0.0613
T_rst spread (ns)                  fast_hot   0.0741      0.0193
comparator delay (ns)              typical    83.944      84.634
comparator delay (ns)              slow_cold  94.826      95.678
comparator delay (ns)              fast_hot   79.332      79.814
model_agreement (LSB)              typical    0.808       0.915       265 s       257 s
model_agreement (LSB)              slow_cold  1.000       0.958       394 s       346 s
model_agreement (LSB)              fast_hot   0.653       0.789       240 s       218 s
conversion_full_well (% FS)        typical    2.183       2.191       95 s        80 s
conversion_full_well (% FS)        slow_cold  1.883       1.788       86 s        76 s
conversion_full_well (% FS)        fast_hot   1.459       1.463       83 s        79 s
overexposed, 0, 3 and 20 nA        typical    1023        1023        222 s       213 s
overexposed, 0, 3 and 20 nA        slow_cold  1023        1023        214 s       209 s
overexposed, 0, 3 and 20 nA        fast_hot   1023        1023        233 s       211 s
wake (ns)                          typical    345         346         231 s       230 s
wake (ns)                          slow_cold  433         433         235 s       258 s
wake (ns)                          fast_hot   345         344         234 s       244 s
powerdown (uA)                     fast_hot   0.7678      0.7684      81 s        80 s
matching_offset, 20 samples (LSB)  slow_cold  0.3962      0.2463      688 s       740 s
matching_gain, 20 samples          slow_cold  0.00319     0.00289
=================================  =========  ==========  ==========  ==========  ==========

The INL moves by 0.02 LSB or less at each corner, and the T_rst that remains has no trend with
the level. At slow_cold the former T_rst, which rose by 0.94 ns over the levels, had added 0.07 LSB
to the 0.352 LSB of the signal conversion alone. The signal conversion's steps there are the same
within 0.05 ns except from 0.55 to 0.6 V and from 0.6 to 0.65 V, which are 0.16 and 0.23 ns
shorter than before, so its own INL is 0.439 LSB. The former circuit has a smaller kink at the
same level, and the first layout, where CMP had 0.42 fF to X, made the step from 0.55 to 0.6 V
0.75 ns shorter than before. It is taken to be the auto-zero kick of
``comparator_output_coupling.rst``, which grows with CMP's coupling to X.
Power-down grows by 0.6 nA, as the leakage figures above predict. The offset sigma falls from
0.396 to 0.246 LSB with the same 20 seeds.

These checks were run once after the change, on the same commit:

=====================================================  ============================================
run                                                    result
=====================================================  ============================================
``stability`` at slow_cold, schematic                  63.208 deg (63.209 in the CI run of beaf6a4)
``noise`` at fast_hot, schematic                       354.52 uV rms (354.52 in that run)
``logic`` (Icarus, the model in the column bench)      0 failures, 0 unknowns after reset
power decks of the ``power`` bench at typical, by      analog row 28.61 uA from VDD (28.54 uA
hand (``power_row.sp``, ``power_blocks.sp``)           before); the discharge cell's own supply
                                                       100 nA (70 nA before), the amplifier's
                                                       30 nA less
=====================================================  ============================================

The discharge cell now takes the dump's current from the latch's stop to the window's end, which
the amplifier carried before through X. The whole ``power`` bench starts five ngspice runs at once
and was not run.

Fault rerun
-----------

``tests/faults/output_clear_long.patch`` (the output clear device drawn 2 um long) was applied to a
copy of the tree, ``make layout`` rebuilt the core there, and ``signoff sim signoff/fatramp.toml
model --corner CORNER`` ran at every corner, on the former circuit and on the one with the latch.

==========  ==============  ===============
corner      former circuit  with the latch
==========  ==============  ===============
typical     1.012 LSB       0.945 LSB
slow_cold   25.894 LSB      24.702 LSB
fast_hot    0.378 LSB       0.474 LSB
==========  ==============  ===============

The fault fails model_agreement (at most 2 LSB) at slow_cold with and without the latch, and at
neither of the other corners in either, so it is caught as before and no other fault was planted.
At slow_cold most of the error is in the signal conversion: the dark level codes 74 against the
model's 48 and full scale 1051 against 1075. The T_rst that the second auto-zero leaves moved by
0.96 ns over the levels with the former circuit and by less than 0.01 ns with the latch. The
patch's context in ``layout/parts.py`` was renewed for the new pmos size, and its text is
unchanged. The other faults are still caught: ``output_load_unit`` fails stability at every
corner (44.0, 51.1 and 43.7 deg at typical, slow_cold and fast_hot), ``logic_armed_without_low``
fails the logic bench (3 failures), and ``array_cf_pair_as_cs`` fails LVS.

Noise bench
-----------

The noise bench reads the sink's current noise from a second discharge cell on a bias of its own,
with DIS held high. Its latch then holds either state, and the ``.nodeset`` that was to lead the
operating point to the cleared one did not at slow_cold: the whole CI run of commit ac2d5dd gave
3.9e-14 A through that copy, 0.14 uV of sink noise and no reference noise, and a total of 164 uV
where 275 uV is right. The row passed, because its worst corner (fast_hot) was unaffected. The
copy's STOP node is now held at VSS by a 0 V source, where the latch's own gates hold it once
cleared, and ``benches/noise_post.py`` refuses a copy that carries less than 100 nA or more than
1 uA. ``signoff sim signoff/fatramp.toml noise`` on commit 74fde94 then gave 275.12, 311.86 and
360.08 uV at slow_cold, typical and fast_hot.

With the cascoded amplifier
---------------------------

The figures above come from the amplifier as it was. Merged with the cascoded amplifier and with
the comparator's output held low during auto-zero (``comparator_output_coupling.rst``), the
linearity bench gives a T_rst spread of 0.004 to 0.007 ns at the three corners and at most
0.121 ns at the eight crossings, and the model fault still fails model_agreement at slow_cold
(33.9 LSB on commit 2466f56, with the latch and the cascoded amplifier). The README's results
table gives the figures of the final run.
