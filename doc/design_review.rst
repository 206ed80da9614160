Design review
=============

The plan was reviewed before design work by reading it against the requirements. Each finding
below gives the failing case, its severity, the fix taken into the plan and the bench or test of
this project that covers it. Findings R1 to R3 come from a second reading of the plan. Each was
taken into the design (the CLR switch and its windows) and is covered by the bench named.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - A full-well row after a mid row starts with COL 0.8 V too high. The 5 uA sink slews the
       line too slowly, so COL is still 86 mV high at the signal sample and the code reads about
       110 LSB low.
     - serious
     - An hv NMOS in the column sink holds COL at VSS in power-down, so every row settles from
       below. The column line is 1 pF.
     - convert_rows (full-well row after the mid row), wake, column_settling (column_line)
   * - F2
     - After the second auto-zero CMP rests where the comparator offset puts it. With OFS 40 ns
       before counting, the count starts late or stops at once (about 12.8 % FS error).
     - serious
     - OFS is asserted 5 cycles after each auto-zero release and at least 40 cycles before DIS.
       The comparator delay is at most 100 ns. The counter is armed only after the synchronized
       CMP has been seen low in its window.
     - logic bench (early and late CMP), convert_rows
   * - F3
     - A dark row has a code of zero mean, so half of the dark samples clamp at 0 and the dark
       level reads 0.6 LSB high.
     - minor
     - The counter is preloaded with a static PEDESTAL of 0 to 63 codes, 0 for every
       specified row.
     - logic bench (PEDESTAL 0 and 16)
   * - F4
     - Mapping Vin to the signal level gives a negative zero-crossing time, so a model written
       from it has the wrong sign.
     - minor
     - Vin is the reset level and Vr the signal level.
     - model agreement (not built yet)
   * - F5
     - The difference before the clamp spans -256 to +1280, so a 10-bit counter wraps and a
       dark code of -1 reads 1023.
     - minor
     - 12-bit signed counter, clamped on sign and overflow, 10-bit output latch.
     - logic bench (negative and over-range cases)
   * - F6
     - With the sink cascodes off in power-down, the sink gate is kicked at wake and I_DIS steps
       by 25 to 50 %, so the first conversion is off by 23 to 97 LSB depending on the length of
       the power-down.
     - serious
     - The reference, the sink and its cascodes stay on in power-down with I_DIS steered into the
       dump (0.36 uA at fast_hot).
     - wake (after 1 us and 50 us of power-down), powerdown
   * - F7
     - A 46-flop synchronous design at 250 MHz takes 166 uW of logic power against a 150 uW
       limit.
     - serious
     - The sequencer is shared by the array. Only the synchronizer and the low counter bits run
       at 250 MHz, and only inside the count windows.
     - power
   * - F8
     - The sink noise and the unfiltered reference diode noise give 413 uV at fast_hot, full
       scale, against 400 uV.
     - serious
     - Cs 1.5 pF, Cf 3 pF, C_ofs 125 fF, I_DIS 293 nA, sink V_eff of at least 0.25 V, and an rppd
       and MIM low-pass below 10 kHz to the sink gate.
     - noise
   * - F9
     - Leakage of 46 flops and 100 gates at fast_hot is 0.47 to 0.85 uA against a 0.4 uA line.
     - serious
     - The column keeps only the synchronizer, the counter and the output latch. The kit has no
       power switch cell.
     - powerdown (synthesized column logic at transistor level)
   * - F10
     - A 73 nA reference charges several pF at cold start, so the bias needs tens of us and the
       first rows code low.
     - minor
     - The startup bench runs 200 us from 0 V. The datasheet states the power-on time.
     - startup
   * - F11
     - With a true gain sigma of 0.45 %, the sample sigma of 20 seeds exceeds 0.5 % with a
       probability of 22 %.
     - minor
     - Gain budget 0.39 %, sink device and reference diode about 350 um2 each.
     - matching (20 samples)
   * - F12
     - The synthesized logic at transistor level over a whole row takes about 21 minutes.
     - minor
     - The power bench runs at least 100 cycles of each phase and weights them by phase length.
     - power
   * - R1
     - Linearity and model benches that run only the signal conversion miss the second
       auto-zero, whose residue depends on the signal because DIS overdrains X for the rest of
       the 5.12 us window.
     - serious
     - The linearity bench runs the signal and reset conversions back to back with the row
       timing and judges their difference. CLR starts every auto-zero from Y and X at VSS, so the
       residue no longer depends on the signal.
     - linearity, matching
   * - R2
     - After a long power-down CSB has leaked to VSS. When COL rises at wake it drives X and Y
       (joined by AZ) into the well diodes above VDD, and only the 5 uA load pulls them down, so
       the 500 ns signal sample is wrong.
     - serious
     - CLR holds Y, and X through the AZ switch, at VSS while COL rises, then the PMOS input
       pulls them up to the auto-zero level.
     - wake (case with CSB at VSS; the row is not met yet)
   * - R3
     - An overexposed pixel lifts COL by more than 2 V at the pixel reset. X rises above VDD,
       charge is lost through the AZ switch and the pixel codes about 900 instead of 1023.
     - serious
     - CLR pulls Y to VSS while COL rises after PX_RST, so the charge enters Cf at once and X
       stays below the diode clamp.
     - overexposed (convert_over at fast_hot, must code 1023)
