Drawn core
==========

The core (``cells/core.spice``) is drawn by ``layout/core_layout.py`` with gdstk. Every device is a
PCell of the kit's SG13_dev library, made one at a time in KLayout by ``layout/pcells.py`` from the
list in ``layout/parts.py``. ``make layout`` writes ``build/layout/pcells.gds`` and
``build/layout/core.gds``, and ``make layout_png`` renews ``doc/core_layout.png``. Nothing under
``build/`` is committed.

Floorplan
---------

The top cell ``core`` holds four subcells. The discharge cell runs along the bottom, and the bias,
comparator and amplifier cells sit side by side above it.

.. image:: ../core_layout.png

============ ======================================================================================
cell         contents
============ ======================================================================================
discharge    one row of 38 hv units (sink strings A and B, reference string R, interleaved as
             A R B R, a dummy at each end), and two short rows with the cascodes, steering
             pair, DIS buffer and stop latch, which end beside the spines, in a p+ ring
bias         cascode bias strings, the two lv diode strings folded over three rows, mirrors,
             the bent rppd filter (2 x 2.25 Mohm) and the 1.5 pF filter capacitor
comparator   input pair as dummy, A, B, B, A, dummy (each half 5/1 um), later stages, output
             stage, six bent rppd loads and the two 350 fF pole capacitors, in a p+ ring
amplifier    the capacitor array and the 5.5 pF load beside it, with the amplifier's transistors
             in two short rows below them
============ ======================================================================================

The reference units (``xbias.xmr1`` to ``xmr18``) are drawn in the discharge cell's row so that they
interleave with the sink units. LVS flattens the core, so the split of devices between subcells does
not have to follow the schematic's.

Capacitor array
---------------

Cs (12 units), Cf (24) and C_ofs (1) share one array of 8 x 5 units of 125 fF on an 11.5 um pitch,
inside a ring of 26 dummy units. The inner units are filled in point-symmetric pairs, so the
centroids of Cs and Cf are both at the array's centre. C_ofs takes one unit next to the centre and
the three units left over are dummies. Every inner top plate is X, joined by TopMetal1 straps, and X
comes down to Metal4 at the plate corner above the centre. The bottom plates drop to one Metal4 line
per net under each row, and the lines meet Metal3 columns at the left of the array. The ring
dummies have both plates on VSS. The inner dummies have both plates on X, so that they add no
capacitor between two nets.

Dummies with every terminal on one net are dropped by the LVS match, so none of them is in the
schematic.

Wiring
------

Each cell is built from rows. Drains, sources, resistor ends and capacitor plates rise on Metal2
to Metal3 tracks in a channel below their row, gates to a channel above. A net used in more than
one channel gets a Metal2 spine at the right of the rows that it joins, and a port's spine runs out
of the top of the cell, where the level above picks it up in the same way. The core's ports end
as labelled Metal2 pins at the top edge. The discharge cell's two short rows end at the right,
beside the spines, so that CMP, the latch and the steering nets reach them on short tracks.

Tracks are on a 0.9 um pitch. A few nets run between two empty tracks and keep an empty place
beside their spines: CMP and the comparator's OUT (their edges kick X), VG (1 mV on the sink gate
moves I_DIS by about 0.7 %), and the comparator's six differential nets (A1M to A3P), whose
coupling to each other slowed the comparator.

Resistors
---------

Each rppd takes its segment length from the kit's formula for the schematic's resistance, with an
odd number of bends so that both ends are at the bottom. The LVS match turns a bent rppd into a
straight length that counts each bend about 0.45 um longer than the kit's formula does, and
compares it with the schematic's length within 1 %. The 100 kohm loads were first drawn with 5
bends and matched as 194.27 um against 192 um, so the bends were cut to 3 (100 kohm), 5 (200 kohm)
and 79 (2.25 Mohm), which keeps each resistor within 0.9 %. The extracted netlist carries the
PCell's segment length and bends, which the model reads, so the simulated resistance follows the
kit's formula.

DRC findings
------------

The first DRC run of the assembled core failed on these rules, each fixed in the script:

=================== ============================================================================
rule                cause and fix
=================== ============================================================================
offgrid (all)       placement offsets off the 5 nm grid; every coordinate is snapped, origins to
                    10 nm, and rppd segment lengths are rounded to 10 nm
LU.b                n+ more than 20 um from a substrate tie in long rows; a ptap is inserted
                    within every 14 um of each nmos, hv and resistor row
NBL.a               the buried layer that the deck derives from a narrow well row left a notch
                    against the ntap's own; the row's well now extends 1.3 um past its taps
TM1.a               a square TopMetal1 pad at the array's X corner left notches against the plate
                    corners; it is now a band flush with the plate edges
pSD.c               the wider wells reached the p+ guard rings; the rings moved out to 3.4 um
CntB.a, Cnt.b       contacts of two ring sides overlapped at the corners; the corners now belong
                    to the horizontal sides only
M3.d, M4.d          via stack pads below the minimum area; pads are 0.4 um square
=================== ============================================================================

Parasitics
----------

Magic extracts capacitance only. The wire estimates of ``cells/core.spice`` and
``cells/comparator.spice`` are removed, as the extracted netlist replaces them.

Results
-------

``signoff run signoff/core.toml`` at commit 78c0ded passed every check in 66 s (2.9 CPU-minutes).
The startup figures come from the extracted core.

=================================== ==================================================
check                               result
=================================== ==================================================
drc                                 no violation
lvs                                 189 devices and 11 ports match
pex                                 3402 fF of wiring, capacitance only
startup, typical                    settled = 1, slowest node VG at 147.0 us
startup, slow_cold                  settled = 1, slowest node VG at 151.4 us
startup, fast_hot                   settled = 1, slowest node VC2 at 147.5 us
core_area (stretch, 20000 um2)      130439 um2, missed
fault array_cf_pair_as_cs           caught by lvs (Cs 1151.7 um2 of MIM against 987.18)
=================================== ==================================================

The extraction of the same commit puts these loads on the main nets (all capacitance to other
nets and to the substrate, in fF): X 354, Y 367, VG 220, IREF 333, CSB 182, OFSQ 71 and CMP 41.

With a scratch copy of ``signoff/fatramp.toml`` that lists core as a leaf with its layout
(``signoff sim build/scratch/fatramp_drawn.toml linearity --corner CORNER``), the linearity bench
gave these figures. The schematic run used ``--schematic``, with the wire estimates of the core
already removed.

=============================== ========== ================== ================
run                             INL (LSB)  comparator delay   V-T gain
=============================== ========== ================== ================
schematic, typical              0.062      59.1 ns            4.012 ns/LSB
extracted 78c0ded, typical      0.0715     80.3 ns            4.055 ns/LSB
extracted 78c0ded, slow_cold    0.127      91.7 ns            4.055 ns/LSB
=============================== ========== ================== ================

The gain is 1.1 % higher on the extracted core, about what the 18.6 fF of wiring between X and CSB
adds to Cs.
The full-well row of ``convert_full`` at typical coded 950 against an ideal 939.74 (1.002 % of full
scale, limit 5 %) on the extracted core of 78c0ded, and 942 against 936.23 (0.564 %) on the
schematic, in the same scratch configuration.
