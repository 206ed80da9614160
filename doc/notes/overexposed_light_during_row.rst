Overexposed pixel lit during the row
====================================

SAM closes the sampling switch at the start of the row and opens it only at cycle 1875, so the
Cs bottom plate follows the column through both conversions. The signal conversion moves the
charge Cs(V_COL - V_sig) onto Cf, where V_COL is the column at the moment of the crossing, not
the reset level just after PX_RST.

Failure
-------

A pixel saturated before the row (PD at 0.2 V) with photocurrent during the row is reset at
cycle 185 and then discharges again. With 20 nA on the 10 fF photodiode, which the junction and
the pixel's own devices bring to about 12 fF, PD falls at 1.65 V/us and the column at 1.35 V/us
(first pixel, typical). The column passes its signal level near 1.5 us into the signal
window, the amplifier output crosses its auto-zero level there, and the row codes a mid-range
value instead of full scale. By the second auto-zero the column is back at its signal level, so
the reset conversion is normal and the total stays positive.

.. list-table::
   :header-rows: 1

   * - pixel
     - corner
     - 0 nA
     - 3 nA
     - 20 nA
   * - first pixel, 2/0.45 um follower
     - typical
     - 1023
     - 1023
     - 233
   * - present pixel, 0.8/0.8 um follower
     - typical
     - 1023
     - 1023
     - 192
   * - present pixel
     - slow_cold
     - 1023
     - 1023
     - 161
   * - present pixel
     - fast_hot
     - 1023
     - 1023
     - 224

These are codes of benches/convert_over.sp on the schematic (``signoff sim
signoff/fatramp.toml convert_over --corner CORNER -j 2``). The first row comes from a run with
a 1 ns maximum step before the pixel change, the others from the committed bench.

The photodiode model holds PD near -0.4 V through the drain junction of an off hv NMOS, so PD
cannot run to an unphysical negative voltage under strong light.

Measures compared
-----------------

A logic rule that reads a total far below zero as full scale does not help, because the total of
the lit pixel is positive (192 codes at typical). A clamp on the column's reset level needs its
own reference and an enable that is off during the signal sample and on from the reset step to
the end of the row, so it adds devices and a control line to the column.

Holding CSB from just after the reset step needs no device. With SAM released at cycle 225,
40 cycles after PX_RST and 5 cycles before DIS, Cs keeps the reset level that the column reached
after its reset step. The second auto-zero then takes X against the same held bottom plate, so
the reset conversion still measures only the offset step. Later light, and the reset device's
leakage into PD, no longer move the signal conversion. The sampling switch adds its kT/C
(57 uV rms on 1.5 pF at 85 C) once. The 40 cycles let the column settle after its reset step,
and the column of a pixel lit with 20 nA falls by about 0.22 V in that time, which still leaves
it far above full scale.

Results with the hold, schematic, from the same benches (convert_over with a 1.5 ns step) and the
sequencer built outside the tree with SAM from cycle 0 to 225:

.. list-table::
   :header-rows: 1

   * - run
     - typical
     - slow_cold
     - fast_hot
   * - convert_over, 20 nA
     - 1023
     - 1023
     - 1023
   * - convert_over, 3 nA
     - 
     - 1023
     - 
   * - convert_rows, codes (ideal)
     - 102 (93.7), 590 (584.9), 959 (957.3)
     - 
     - 

The normal rows keep their order and code within 0.81 % FS of the ideal from the measured step,
against 0.96 % FS with the tracking switch (79, 574 and 952 for ideals of 76.4, 568.7 and 942.2).

Status
------

SAM is generated in rtl/fatramp_sequencer.sv, which this change does not touch. Until SAM is
released at cycle 225, the rows ``overexposed``, ``overexposed_3na`` and ``overexposed_20na`` run
at every corner with the tracking switch, and ``overexposed_20na`` is not met (signoff/pending).

Cost
----

The bench runs one 7.62 us row per case with a 1.9 ns maximum step and KLU, and saves only the
nodes that the code needs. CPU time of the three cases together, with two runs in parallel:
209 s at typical, 250 s at slow_cold and 232 s at fast_hot, 11.5 CPU-minutes for the nine runs
(70, 83 and 77 s a run).
