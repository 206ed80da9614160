Design review
=============

The plan was reviewed before design work by reading it against the requirements. Each finding
below gives the failing case, its severity, the fix taken into the plan and the bench or test of
this project that covers it. Findings R1 to R3 come from a second reading of the plan, G1 to G13
from the review of the first landing, H1 to H5 from the review of the revised plan, J1 to J8 from
the review of the second landing, K1 to K8 from the review of the plan that followed it, L1 to L5
from the review of the third landing, M1 to M3 from the review of the plan revised after it,
N1 from a reading of the powerdown bench against the sequencer, and N2 from a reading of the noise
bench against the conversion.
The column strip (J3, K6) and the fast rows (K1 to K4, K7) are not built yet, and their rows say
so.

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
     - model_agreement (model bench, signal minus reset at every corner)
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
     - The power bench runs each clocked phase of the logic for 44 cycles, averages over the last
       32 and weights them by phase length (``power_bench_runtime.rst`` compares this with 100
       cycles).
     - power
   * - R1
     - Linearity and model benches that run only the signal conversion miss the second
       auto-zero, whose residue depends on the signal because DIS overdrains X for the rest of
       the 5.12 us window.
     - serious
     - The linearity bench runs the signal and reset conversions back to back with the row
       timing and judges their difference. CLR pulls Y and X down at the start of every auto-zero, so
       the residue no longer depends on the signal.
     - linearity, matching
   * - R2
     - After a long power-down CSB has leaked to VSS. When COL rises at wake it drives X and Y
       (joined by AZ) into the well diodes above VDD, and only the 5 uA load pulls them down, so
       the 500 ns signal sample is wrong.
     - serious
     - CLR pulls Y, and X through the AZ switch, down while COL rises, then the PMOS input
       pulls them up to the auto-zero level.
     - wake (the long power-down case, which starts with CSB at VSS, every corner)
   * - R3
     - An overexposed pixel lifts COL by more than 2 V at the pixel reset. X rises above VDD,
       charge is lost through the AZ switch and the pixel codes about 900 instead of 1023.
     - serious
     - CLR pulls Y down while COL rises after PX_RST, so the charge enters Cf at once and X
       stays below the diode clamp.
     - overexposed (convert_over at every corner, must code 1023)
   * - G1
     - With AZ closed the CLR device fought the diode-connected input PMOS (X = Y = 0.556 V at
       222 uA, about 15 uW over a row). Its release lifted X by 0.28 V and COL by 60 to 100 mV
       through Cs, so the signal conversion at the 500 ns sample was 2.4 LSB off at typical and
       the sink had been raised to 10 uA.
     - serious
     - The clear device's source goes through a pull-down driven by X (xclx), so it pulls hard
       while the column pushes X up and nearly lets go near the auto-zero level. The first CLR
       window is shorter and the third ends at cycle 1535. The clamp no longer sets the column
       sink's current, which is 11 uA for the wake row (``column_sink_hold.rst``).
     - wake (all three cases, every corner), column_settling (column_line, every corner), power,
       overexposed, linearity
   * - G2
     - The reset level of PD sat 0.17 to 0.29 V above VDDH, where the select NMOS clips COL near
       2.2 V: dCOL/dPD was 0.06 to 0.15, and a pixel 100 mV below reset coded about 9.
     - serious
     - The reset PMOS is 0.3/0.6 um, the follower 0.8/0.8 um and the select 12/0.45 um in
       four fingers, so the reset level with its feedthrough stays below the select device's
       clip. A pixel transfer bench sweeps PD over the swing that moves the column by 0.8 V.
     - pixel_slope (pixel_transfer, every corner)
   * - G3
     - SAM stays closed through both conversions, so a saturated pixel with 20 nA of light
       during the row drove COL below its signal level and coded 0.
     - serious
     - SAM opens at cycle 225, after the reset step has settled, so the column is held on Cs
       through both conversions and light during the row no longer reaches it. A logic rule was
       ruled out by simulation, because the lit pixel's total stays positive.
     - overexposed, overexposed_3na, overexposed_20na (convert_over, every corner)
   * - G4
     - The start-up bench called the bias settled when each node was within 1 % of its own final
       value. 1 % of VG is 5 to 6 % of I_DIS.
     - minor
     - The bench reads I_DIS, the amplifier load and a comparator tail as currents through small
       replicas and judges them within 1 % of the operating point. It prints the time for I_DIS
       to come within 0.1 LSB of full scale. The filter resistor went from 4.5 to 3.6 Mohm, so
       that I_DIS settles within the 200 us run at slow_cold.
     - startup (both configurations)
   * - G5
     - The noise bench drove the column from an ideal source and hung a second sink on VG, so
       the follower, the column sink and its ICOL mirror made no noise and the reference read
       low.
     - serious
     - The bench drives the column from a selected pixel with the column sink fed from the bias
       cell's ICOL, and the sink copy has a bias of its own. The honest estimate showed the
       column sink's current mirror as the largest source. The sampling path takes only X's
       auto-zero level, since the line enters through the column path. The sink's gates are
       held from wake to the column hold (J2), so the mirror's noise is frozen before the first
       sample, and the row is met at every corner (``column_line_noise.rst``).
     - noise (every corner, steady row and first row after a long power-down), crossed corners,
       pytest (known-answer referral)
   * - G6
     - The wake reference was the conversion 1.5 us after the same wake, which reads a 1 us
       residue 37 % low, and only the signal window was compared.
     - serious
     - Each wake run converts a whole row. The 1.5 us reference must agree with a 5 us one
       within 0.2 LSB, signal minus reset is printed, and the wake time is the worst of them.
       That check found a 0.25 to 0.54 LSB drift of I_DIS after EN from the gate charge of the bias
       cell's branch device, which is now 1/2 um, and on the drawn core couplings onto PC, VG and
       IREF, which now run between VSS wires. The photodiode's leakage before the sample is taken
       out through PD's own level and the pixel's slope. The line starts every row from VSS with
       SAM held through power-down, and the sink's mirror is no longer switched.
     - wake
   * - G7
     - The column line bench removed a straight line through its own settling, had a typed sink
       bias and an ideal X.
     - serious
     - The bench runs the whole column (ICOL from the bias cell, X from the core, CLR as in the
       row) and takes the drift from PD itself, through the follower's gain.
     - column_settling (column_line)
   * - G8
     - No test ran the noise referral on a known answer, a missing temperature became 27 C, and
       the conversion post test held CSB flat.
     - serious
     - A test of noise_post on white spectra with Cs not equal to Cf/2, a refused missing
       SIGNOFF_TEMP, and CSB ramps through the sample cycles in the conversion post's test.
     - pytest
   * - G9
     - The start-up and stability benches failed open, and the stability operating point
       converged only through the transient fallback.
     - minor
     - Every measure starts from a failing value and a missed one stops the run. The start-up
       operating point has AZ closed and the stability bench a 100 Mohm path, so both converge
       without the transient fallback.
     - startup, stability
   * - G10
     - Matching and linearity kept stale measures, so a level that did not cross gave a figure.
     - minor
     - Each measure is reset before its level and the run stops unless every level crossed.
     - matching, linearity
   * - G11
     - Linearity, matching, stability and start-up held ICOL at an ideal 0.8 V and fed CSB
       through 2 kohm.
     - minor
     - ICOL is loaded by the column sink and CSB is fed through the follower's 13 kohm. Linearity
       and matching share one rig, whose controls come from the row timing.
     - linearity, matching, stability, startup
   * - G12
     - The whole CI run took 177 CPU-minutes, too much for a 2-core machine once the core is
       drawn and the model added.
     - serious
     - A maximum step from a convergence check for the core conversions, shorter transients
       with only the printed nodes saved, and a CPU budget for every bench.
     - README (time of the whole run)
   * - G13
     - A configuration of kind analog with the area as its only row stops.
     - minor
     - signoff/core.toml holds the start-up row on the extracted core, with the area as a
       stretch row.
     - core.toml (startup on the extracted core)
   * - H1
     - The column logic's 26 storage bits leak about 0.5 uA at fast_hot, which with the
       always-on bias puts power-down at 1.2 uA before any gate.
     - serious
     - The counting part runs from VDDC behind the PMOS header in logic_supply, which EN turns
       off. The output latches and VALID stay on VDD behind NAND isolation gates held by EN, and
       LOAD comes in cycle 200, after VDDC has settled.
     - powerdown, logic bench (LOAD order, isolation, state lost in power-down)
   * - H2
     - Linearity, model and matching alone are 142 core conversions, 123 CPU-minutes at 52 s
       each.
     - serious
     - A maximum step of 4 ns from a convergence check brings a core conversion to about 8 to
       12 s of CPU.
     - README (CPU-minutes of the whole run)
   * - H3
     - With the core listed in place of its subcells, the power bench wrote a second core and
       stability and noise lost their subcells.
     - serious
     - The power bench takes the core from the signoff netlist and lists it in its cells.
       Stability and noise include the subcells' schematics and say that their figures are
       schematic.
     - power, stability, noise
   * - H4
     - The reference noise line of 30 uV lay below the kT/C floor of VG.
     - serious
     - The reference line is budgeted at 170 uV, and the filter resistor is not raised.
     - noise
   * - H5
     - A model-moving fault that scales I_DIS at every level is copied by the model.
     - minor
     - The planted fault draws the output clear 0.6/2 um, which leaves the second auto-zero a
       residue that bends the transfer and that the model's equation lacks.
     - model_agreement, its [[fault]] (tests/faults/output_clear_long.patch)
   * - J1
     - Mid row at fast_hot: at the signal sample the line was 0.91 mV short of its level once the
       photodiode's drift was taken out, because the sink's gate came up through the ICOL mirror
       50 to 100 ns after EN. The error depends on the signal and bends the transfer.
     - serious
     - The sink's gate and cascode gate track an always-on replica in power-down and are held on
       capacitors from wake to the column hold, so the sink draws its current from the first
       nanosecond. The sink runs at 11 uA. Below 7 uA the follower's tail left the line short at
       the sample, and 11 uA in place of 8 uA shortened the wake at slow_cold.
     - column_settling (column_line: mid and full-well rows, each after the power-down of the
       operating point and after 0.5 us), wake (three cases), crossed corners
   * - J2
     - Noise at fast_hot was 421.8 uV. 82 % of the column path's power came from the ICOL device,
       the 1:8 mirror and the amplifier load bias that ICOL copied.
     - serious
     - The held gates freeze the replica's noise before the first sample. Their kT/C reaches the
       difference of the two samples only through the change of the line's response between the
       reset and full-scale levels, which the bench computes.
     - noise (with the hold and its kT/C, steady row and first row after a long power-down),
       crossed corners
   * - J3
     - The drawn core covers 163,699 um2, with nets that couple shielded after extraction, and Y
       still couples about 40 fF onto the held CSB plate.
     - serious
     - Not built yet: the core redrawn as a strip at most 60 um wide, in signal order.
     - core.area_um2 (stretch), linearity, DRC and LVS of core.toml
   * - J4
     - The whole CI run took 41.2 minutes on 8 cores and 171.5 CPU-minutes.
     - serious
     - Long single-core runs split to run side by side, time steps from convergence studies, only
       the nodes that a script reads saved. No corner, level, sample or phase dropped.
     - README (time of the whole run, with each bench's time)
   * - J5
     - The column logic takes 53.7 uW at typical against its 40 uW line.
     - minor
     - None here. The power row holds, and the fast-row work revisits the counting path.
     - power
   * - J6
     - ICOL was mirrored from VBN, and the CLR release dipped VBN by 64 mV through 23.7 fF, which
       moved the line at wake.
     - minor
     - ICOL is now a string of eight hv units on IREF in the bias cell, and feeds only the sink's
       replica, whose level reaches the sink only while the gates track it.
     - column_line, wake
   * - J7
     - The power plot split the row only into analog column and column logic.
     - minor
     - The power bench prints each block's share, and the plot shows it.
     - power, make plots
   * - J8
     - The conversion rows take their ideal code from the CSB step of the same run, so a line that
       has not settled is never seen there.
     - minor
     - None in the conversion rows, which judge the converter.
     - column_settling, wake
   * - K1
     - Fast rows would sample the four clock phases at the synchronized comparator edge, so three
       fine codes in four never occur.
     - serious
     - Not built yet: phases captured at the raw comparator edge and synchronized afterwards.
     - fast-row logic bench sweeping the raw edge in 50 ps steps (not built yet)
   * - K2
     - At four times I_DIS the amplifier's ramp lag does not settle before low crossings, and the
       reset conversion overruns a 64-cycle window.
     - serious
     - Not built yet: four times the amplifier bias with FAST set, a reset window of at least 80
       cycles.
     - fast linearity, fast conversion, stability with FAST set (not built yet)
   * - K3
     - With DIS at cycle 230 in fast rows, dark crossings come before the column hold and the
       transfer kinks.
     - serious
     - Not built yet: the fast signal window starts at cycle 275.
     - fast linearity with extra levels at codes 32 to 160 (not built yet)
   * - K4
     - A share of the discharge sink kept on in power-down adds 0.8 uA, and one switched at EN
       kicks VG.
     - serious
     - Not built yet: IREF unchanged, the share on its own held gate and cut at its cascode.
     - powerdown and wake with FAST set (not built yet)
   * - K5
     - A gate sampled only while the line is idle loses its charge in a long power-down, and a
       bypassed filter that recharges in time holds only 0.14 pF. A refresh row would ease the
       wake row.
     - serious
     - The always-on replica of J1, about 40 nA from VDDH, with the gates held from wake to the
       column hold. No refresh row.
     - wake (long case from the power-down operating point), column_settling, noise
   * - K6
     - Only five capacitor units fit across a 60 um strip, so the array takes about 9,900 um2, and
       the 60.5 um square Y load is wider than the strip.
     - minor
     - Not built yet: array budget 9,900 um2, the Y load split or replaced.
     - per-block area from the layout script (not built yet)
   * - K7
     - After a change of mode the held gates settle for 100 to 200 us, and nothing discards the
       rows inside that time.
     - minor
     - Not built yet: the datasheet states the settling time and the sequencer discards those rows.
     - a bench that converts after the stated time (not built yet)
   * - K8
     - The fast rows would add 30 to 50 CPU-minutes.
     - minor
     - The fine DNL comes from the logic bench and the model. The README gives every bench's CPU
       time.
     - README (time of the whole run)
   * - L1
     - The README timed a failing whole run of beaf6a4 taken on cores shared with other
       simulations. On an idle machine a clone of 25d7e5b passed in 26.1 minutes but used 159.7
       CPU-minutes against the 140 of the plan, about 85 minutes of CI's 120 on a 2-core machine.
       A core conversion took 12.0 s of CPU at reltol=1e-3 against 17.4 s at the project's 1e-4,
       and 273 of the run's 276 ngspice runs reached their operating point only through gmin
       stepping.
     - serious
     - The solver tolerance and options of each bench are set by a convergence study, as the
       time steps were. A looser setting is taken only where it moves no printed figure by more
       than a tenth of its margin. No corner, level or sample is dropped. Every deck records its
       own CPU time, so the README gives each bench's share of the run it reports. The whole run
       of 3bf6e11 on an idle machine took 20.4 minutes and 121.0 CPU-minutes.
     - README (time of a whole run of the final commit on an idle machine, with each bench's CPU
       time), ``solver_tolerance.rst``, ``ci_time.rst``
   * - L2
     - The INL at slow_cold grew from 0.29 to 0.42 LSB as a smooth bow with its peak at
       mid-scale. T_sig came 1.32 ns late there against its end points, although the charge held
       on Cs and the comparator delay were linear in the input.
     - serious
     - The held CSB plate carries X's offset from its auto-zero level at the column hold into the
       crossing, and that offset bent with Y because the amplifier's gain changed over its swing.
       The amplifier's load is cascoded (xmnc, its gate VCN 90 mV above VBN from xrcn in the bias
       cell) and the input device is 64/1 um, so the gain stays at 150 to 300 over the swing.
       The target is 0.25 LSB of INL at every corner.
     - linearity (every corner), crossed corners (``make crossed``),
       ``signal_conversion_bow.rst``
   * - L3
     - T_rst at slow_cold moved by 0.94 ns (0.23 LSB) between dark and full-well signal levels.
       The discharge ran on after its crossing until the window closed, so the reset auto-zero
       started from a state of X and Y that depended on the signal.
     - serious
     - Every conversion ends in the same state: a stop latch in the discharge cell steers I_DIS
       to the dump from the comparator's first rise in a window until DIS falls (M1), so Y parks
       about 10 mV past its auto-zero level after every level.
     - reset_time_spread (linearity, spread of T_rst over its 17 levels, at most 0.2 ns at every
       corner), ``stop_latch.rst``
   * - L4
     - The datasheet's column plot named a machine folder and a failed run at its foot.
     - minor
     - ``make plots`` draws only from a whole run whose verdict is SIGNOFF PASS and names the
       run's configuration and commit, never its folder. A ``signoff sim`` folder or a failed,
       partial or garbled run is refused.
     - ``make plots`` on the final whole run, pytest (plots)
   * - L5
     - The datasheet and the column sink's comment gave an 8 uA sink after it had moved to
       11 uA, G1 and G5 still called wake, column settling and noise pending, and neither the
       README nor the pending list stated the missed stretch rows for wake and core area.
     - minor
     - The sink current and the G1, G5, J1 and R2 rows are corrected. The README's results and
       timing, with every missed stretch row and its figure, are written from the final whole
       run.
     - reading the README, the datasheet and this table against the final whole run
   * - M1
     - A stop taken from the synchronized comparator in the column logic would need the 250 MHz
       clock and the co-simulated logic in every core bench, which run clockless at a 4 or
       10 ns step today, and would add 55 to 110 CPU-minutes.
     - serious
     - A clockless latch in the core beside the discharge cell's steering pair, set by the
       comparator's rising edge while DIS is high and cleared while DIS is low, steers I_DIS to
       the dump while it is set. DIS stays the window and the column logic is unchanged, so no
       core bench needs the clock.
     - linearity (T_rst spread, every corner), powerdown (fast_hot), README (time of the whole
       run)
   * - M2
     - The model fault (output clear drawn long) is caught because the residue at the second
       auto-zero depends on the signal level. Once every conversion ends in the same state that
       residue is the same at every level, the model's fitted Q_AZ2 takes it up, and the fault
       may no longer fail model_agreement.
     - serious
     - The fault was rerun on the changed circuit. It still fails model_agreement at slow_cold,
       because most of its error is in the signal conversion and not in the second auto-zero, so
       no other fault was planted.
     - the model fault of fatramp.toml (``tests/faults/output_clear_long.patch``),
       ``stop_latch.rst``
   * - M3
     - A stop written onto DIS in the column logic would keep the signal window's stop flag into
       the reset window, so the reset discharge would start a cycle late (1 LSB low in normal
       rows, 4 codes in fast rows), or never if the flag ignored arming. The time benches take
       their conversions from the column's own DIS and would not see it.
     - serious
     - None needed. The stop is taken in the core's latch (M1), which DIS low clears, and the
       logic takes no stop. A stop ever moved into the logic must use the window gate's own
       term, with a logic bench case in which equal times in both windows give D = PEDESTAL.
     - moot with the latch of M1, the logic bench if a stop is ever taken into the logic
   * - N1
     - Between rows the running 250 MHz clock toggled the column logic's clock pins and input
       buffer, and the column drew 7.45 uA at fast_hot against 1 uA.
     - serious
     - A clock gate in the sequencer stops the column clock while EN is low.
     - powerdown (clock running), logic bench
   * - N2
     - The noise bench took X's voltage for the charge frozen at each auto-zero opening, missing
       the switch's kT/C and X's wiring: 412 uV at fast_hot.
     - minor
     - The bench reads the switch's charge. Quieter bias, narrower comparator band.
     - noise
