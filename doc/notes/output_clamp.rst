Output clamp that follows X
===========================

CLR pulls the amplifier output Y down at three points of the row: while the column line rises at
wake (cycles 0 to 25), while the pixel reset steps the line (132 to 190) and at the start of the
second auto-zero (1510 to 1525). The pull-down is a switch (``xclr``, gate CLR) in series with a
1/1 um NMOS whose gate is X (``xclx``). When the line pushes X up, the clamp conducts hard. Near the
auto-zero level it balances the input device at a moderate current, so X waits a little below that
level instead of being driven to VSS.

.. list-table:: Balance of the clamp with AZ and CLR high (operating point of the core, schematic)
   :header-rows: 1

   * - corner
     - auto-zero level of X
     - X with CLR
     - extra supply current
   * - typical
     - 0.839 V
     - 0.729 V
     - 34 uA
   * - slow_cold
     - 0.644 V
     - 0.592 V
     - 13 uA
   * - fast_hot
     - 1.052 V
     - 0.892 V
     - 53 uA

Failure
-------

The former clamp was a 0.6/0.13 um switch from Y to VSS. With AZ closed it overrode the
diode-connected input device at 222 uA and held X 0.28 V below its auto-zero level. At the
release X rose through Cs and lifted the column line, which then settled from above on the sink.
The signal conversion at the 500 ns sample was 2.4 LSB from a settled one at typical, even with the
sink raised to 10 uA.

Two other clamps were simulated at typical on a whole row (the wake deck's circuit, schematic) and
dropped:

* The input device switched off in its source while CLR is high. Nothing then opposes the switch,
  so X and Y reach VSS, and the 0.84 V rise of X at the release lifted the line by 0.44 V. The
  error at 500 ns was 4 LSB with the 10 uA sink.
* A pull-down mirrored from VBN. VBN is not yet up at wake, so with CSB at VSS the line pushed X to
  1.43 V and X was still 0.18 V high at the sample.

Fix
---

The clamp above, with the first CLR window ended at cycle 25 so that the auto-zero tail has 400 ns.
The column sink went back from 1:16 to 1:8 (about 5 uA). Results on the schematic:

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
     - run
   * - analog power of a row, typical
     - 70.6 uW
     - 50.8 uW
     - benches/power_row.sp alone with the typical header
   * - signal conversion at 500 ns against the 1.5 us reference, worst case, typical
     - 2.4 LSB
     - 0.40 LSB
     - wake, typical
   * - overexposed pixel, fast_hot
     - 1023
     - 1023
     - convert_over, fast_hot

The wake bench itself refuses its figure at present, because its 5 us check does not agree with
the 1.5 us reference (``wake_reference.rst``).

The reset conversion still starts from nearly the same state after every row. In a whole-row run
at typical with a 1.5 us delay, the reset conversion time of a dark row and of a mid-level row
differed by 0.76 ns (0.19 LSB). The former clamp gave 0.17 ns in the same run.
