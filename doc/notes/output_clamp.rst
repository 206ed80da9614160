Output clamp that follows X
===========================

CLR pulls the amplifier output Y down at three points of the row: while the column line rises at
wake (cycles 0 to 25), while the pixel reset steps the line (132 to 190) and at the start of the
second auto-zero (1510 to 1535). The pull-down is a switch (``xclr``, gate CLR) in series with a
2/1 um NMOS whose gate is X (``xclx``). When the line pushes X up, the clamp conducts hard. Near the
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
     - 0.691 V
     - 57 uA
   * - slow_cold
     - 0.644 V
     - 0.568 V
     - 23 uA
   * - fast_hot
     - 1.052 V
     - 0.848 V
     - 85 uA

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
The column sink went back from 1:16 to 1:8 (about 5 uA).

A 1/1 um clamp device was too weak for the second auto-zero at slow_cold. After a dark row X and Y
join near 0.92 V, and 15 cycles of clamping left X 13 mV above its auto-zero level, while after a
mid-level row X was already below it. The reset conversion then moved by 15.8 ns (3.9 LSB) between
the two rows in a whole-row run at slow_cold (the wake deck's circuit, 1.5 us delay, schematic),
and the linearity bench gave an INL of 1.38 LSB at slow_cold. With the device at 2/1 um and the
window to cycle 1535, both rows reach the balance before the release and the same run differs by
1.1 ns (0.28 LSB).

Results on the schematic:

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
     - run
   * - analog power of a row, typical
     - 70.6 uW
     - 52.3 uW
     - benches/power_row.sp alone with the typical header
   * - signal conversion at 500 ns against the 1.5 us reference, worst case, typical
     - 2.4 LSB
     - 0.54 LSB
     - wake, typical
   * - overexposed pixel, fast_hot
     - 1023
     - 1023
     - convert_over, fast_hot
   * - INL, slow_cold, typical, fast_hot
     - 0.096 LSB or less
     - 0.32, 0.061, 0.148 LSB
     - linearity (before: the whole run on commit 2277f76)

The wake bench itself refuses its figure at present, because its 5 us check does not agree with
the 1.5 us reference (``wake_reference.rst``).
