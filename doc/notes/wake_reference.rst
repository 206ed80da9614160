Wake bench: the reference drifts after enable
=============================================

The wake bench converts the same row after each delay from EN to the signal sample and compares it
with the conversion 1.5 us after the same wake. A third conversion 5 us after wake checks that
reference, and the bench gives no wake time when the two differ by more than 0.2 LSB in the signal
window or in signal minus reset.

Failure
-------

The 5 us conversion was shorter than the 1.5 us one by up to 0.25 LSB at slow_cold, 0.33 LSB at
typical and 0.54 LSB at fast_hot (wake, schematic), so the bench refused at every corner. Every
error at 500 ns against the 1.5 us reference was within 0.27, 0.54 and 0.72 LSB at those corners. The sink gate VG rose by 0.2 mV over the first 3 us after EN and peaked near 8 us, which
raises I_DIS by about 0.14 %. With the bias cell's EN switch (``xen``) and PB pull-up (``xpu``) tied
on, VG stayed flat and the two references agreed within 0.001 LSB (the same deck on a copy of the
cells, typical, schematic). The drift therefore comes from the branch ``xbr``, whose gate is IREF
and whose drain collapses to VSS in power-down. At EN its channel charge changes and is drawn from
IREF, and VG follows through the filter.

With those two devices tied on, the same run gave a wake time of 407 ns at typical, set by a
power-down of 1 us, with every error at 500 ns within 0.52 LSB.

Fix
---

Keeping ``xbr``'s drain in saturation in power-down would cost its 1.5 uA there, so its gate area
is cut instead: ``w=1u l=2u`` in place of ``w=2.5u l=5u``, the same W/L and current. On the design
of that time the 5 us conversion then moved 0.05 LSB from the 1.5 us one at typical, and the wake
time was 439 ns (a copy of the typical wake deck, schematic core). A ``w=0.5u l=1u`` device gave
0.02 LSB and was not taken, because of its mismatch. After the slower pixel follower and the held
column landed, the whole CI run gave a gap of 0.27 to 0.81 LSB at typical again (extracted core), so
the wake row is pending; that drift was not traced.

The bench no longer counts photodiode leakage as a wake error. Its photodiode model is 50 fF with
the photocurrent scaled to the same mid-level row, so the leakage over the extra 3.5 us before the
5 us conversion moves the column a tenth as far as with 5 fF.

Time step
---------

The bench runs with a 10 ns maximum step. The same deck at typical with the 1/1 um clamp device
was run at 5 ns and at 20 ns. At 5 ns the errors below 5 LSB moved by at most 0.06 LSB, an error
of 129 LSB by 0.1 LSB, and no reference gap by more than 0.01 LSB. At 20 ns an error at 350 ns moved by 0.21 LSB, more than a tenth of its margin,
so 20 ns was not taken. The three corners took 3.4, 3.4 and 4.9 CPU-minutes (typical, fast_hot,
slow_cold).

Coupling in the drawn core
--------------------------

The gap of 0.27 to 0.81 LSB on the extracted core came from wires that run beside the bias cell's
high-impedance nodes, and their edges at wake move those nodes for microseconds. A deck copy of
the typical wake run on commit 80afb36 (1 us power-down, references at 1.5 and 5 us), rerun with
single coupling capacitors taken out of the extracted netlist, gave these gaps in the signal
window:

.. list-table::
   :header-rows: 1

   * - case
     - extracted as drawn
     - without EN to PC (7.7 fF)
     - without NB to PC (11.9 fF)
     - without both, and IREF to VC1
   * - 1 us power-down
     - 2.37 ns
     - 0.53 ns
     - 0.91 ns
     - -0.30 ns

PC is the gate of the always-on PMOS that feeds the discharge cascodes' diode strings, so a kick
on it moves VC1 and VC2 and, through the sink's drain, I_DIS. PC's tracks in the bias cell now run
between VSS tracks. With that, the case that starts in a long power-down (CSB at VSS) still moved
by -2.95 ns, and taking out single capacitors showed VG to X (12.8 fF, two neighbouring spines over
187 um) and CSB to IREF (2.9 fF, neighbouring port spines) as the cause. An isolated spine now
keeps four pitches on both sides (it kept two, on one side only), and IREF and ICOL are isolated
as VG is. The extraction then gives 2.5 fF from VG to X and 1.3 fF from CSB to IREF, and the same
deck copy gave gaps of -0.16 ns (1 us power-down) and -0.56 ns (CSB at VSS), 0.04 and 0.14 LSB.
The core grew from 136,241 to 149,240 um2.

Shields and the photodiode's leakage
------------------------------------

Even with four pitches of clearance, VG to X (2.5 fF), CSB to IREF (1.3 fF) and IREF to NB
(2.7 fF) each still moved the 5 us conversion by 0.3 to 0.6 ns at typical (single capacitors taken
out of a deck copy). VG, IREF, VC1 and VC2 now run between VSS tracks in every cell, with a VSS
spine on each side of their own spines at the top level, which leaves 0.11, 0.04 and 0.08 fF. The
same typical deck copy then gave gaps of -0.11 and -0.09 ns (1 us and 50 us power-down).

At fast_hot the gap was still -1.6 ns (0.4 LSB), and a copy with every wiring capacitor removed
kept most of it. PD at the signal sample was 0.33 mV higher in the 5 us run, because the reset
device leaks into the photodiode for 3.5 us longer before that sample, and the charge step was
0.32 mV smaller. That is a dark signal of the pixel, not a wake error, so the bench now records PD
and the line at the signal sample and just before the hold in every run, and the post moves each
signal window to the PD level of its case's reference row, with the pixel's slope taken from that
row's reset step (0.81 to 0.84). The correction has known-answer tests in both signs. Releasing
the photodiode's reset at a fixed time before the sample instead was tried first and made the gaps
larger (up to 2 LSB), because the reset was then released with the pixel selected in some runs
and not in others.

With those changes and the column line changes of ``wake_line_settling.rst``,
``signoff sim signoff/fatramp.toml wake --corner typical,slow_cold,fast_hot`` on commit 463dbe0
(extracted core) gave wake times of 409, 477 and 348 ns with reference gaps of 0.025, 0.025 and
0.050 LSB. The worst error at 500 ns was -1.89 LSB (fast_hot, 1 us power-down).

