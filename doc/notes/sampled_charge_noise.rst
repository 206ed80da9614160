Charge frozen on X at the auto-zero openings
=============================================

Each conversion drains the charge that the auto-zero switch leaves on X when it opens. The noise
bench took the sampling path as the voltage of X to ground with AZ closed, and its estimate at
fast_hot was 360.08 uV rms against at most 400 (schematic).

Failure
-------

The voltage of X misses two parts of that charge. The switch's own thermal noise moves charge
between X and Y across Cf, and X's capacitance to ground weights the voltage by (Cs + Cp) / Cs.
The bench also hung 40 fF of wire on X where the drawn core's extraction has 360 fF (90 fF of it to
Y and 20 fF to CSB), 30 fF on Y where it has 385 fF, and 20 fF on VG where it has 330 fF.

Read as the integral of the switch's current, the sampling path rose from 134.43 to 241.97 uV and
the total to 412.47 uV at fast_hot (``signoff sim signoff/fatramp.toml noise --corner fast_hot``,
commit b33e934, schematic). With the extracted wire loads it was 417.14 uV (the same run on a
work tree of b33e934).

Cause
-----

A .noise run of each path with a summary point per frequency gave the devices' shares at fast_hot
(work tree of b33e934, schematic, 40 fF on X):

=========================================================  =====================
path and source                                            uV rms
=========================================================  =====================
sampling: auto-zero switch (xazp, kT/C across Cf)          166.6
sampling: pixel follower, through the line at the sample    99.8
sampling: load bias chain (xpb0, xdn, xpbn, xbr)           56.7, 55.1, 53.6, 47.8
column: pixel follower, sampling switch, column sink       75.8, 45.0, 41.1
sink and reference, full scale: the two sink strings       196
sink and reference, full scale: filter resistors on VG     147
sink and reference, full scale: reference diode            102
=========================================================  =====================

The switch's share is set by Cf and by X's and Y's capacitance, and the sink's by its gm/id at the
current that the V-T gain fixes. The comparator's first stage, with its 4.9 MHz noise bandwidth,
gave about 159 uV at the decisions. The levers left were the amplifier load's bias chain, which was
far noisier than the load itself, and the comparator.

Fix
---

- The noise bench reads the auto-zero switch's current through a 0 V source between the switch and
  X (the amplifier's XAZ port, tied to X in the core) and refers its integral through Cs. X, Y and
  VG carry the extracted wire loads. With that source in the loop the operating point fell back to
  the transient at the crossed corners and failed at fast_cold_low (``make crossed`` on 351324a),
  so every node of the bench has 1 Tohm to ground (rshunt), which moves the three corners' figures
  by less than 0.1 uV.
- The load's bias chain carries more current at the same densities. xbr is 1.4/1.4 um (twice the
  current on the same 2 um2 of gate), xpb0 is twice as wide, and xpbm feeds twice xpbn's current
  straight into xdn, now three of the former 6 um fingers. VBN, the load current and PB's gate area
  per uA of xbr are unchanged, so PB falls as fast at wake.
- The comparator's first stage runs at twice the current on 50 kohm loads, and its third-stage
  capacitors are 700 fF in place of 350 fF, which narrows its noise bandwidth to 2.7 MHz at
  fast_hot (whole CI run of 50731f1, schematic). A PMOS switch shorts the third stage's outputs
  while AZ is high, so the stage leaves every auto-zero from balance, and a weak pull-up holds A3M
  1.5 mV over A3P meanwhile, off the output stage's trip point (operating point at fast_hot on a
  work tree of 646a663, schematic).
- The column model's comparator passes only a decision that has held for its delay, as the
  transistor comparator's last pole does.

Attempts that failed
--------------------

- xdn as one 16.2 um finger at the former current density put VBN 25 mV lower at slow_cold than the
  6 um finger did, the load fell from 6.0 to 3.2 uA, and the wake grew to 485 ns (work tree,
  extracted core). Fingers of the former width keep VBN.
- 1.05 pF on the comparator's third stage, without the equalizer, left CMP high when the reset
  window opened in 10 of the 20 matching samples at slow_cold (whole CI run of d167f9b). CMP rises
  after most auto-zero releases, and the slow stage did not fall again in the 40 cycles after the
  offset step. With the equalizer it recovered 103 ns before the window, but the first step of the
  transfer (dark to 50 mV) came out about 1 ns long at slow_cold, and the INL there grew from 0.04
  to 0.32 LSB (whole CI run of defff66). 700 fF keeps the INL at 0.06 LSB and recovers 105 ns before
  the window (work tree of d167f9b). 1.4 pF had no crossing in a reset window of the wake bench at
  slow_cold.
- The short alone left the output stage at its trip point during auto-zero, and the operating
  point failed in two runs at the crossed corners (pixel_transfer at fast_hot_passives_slow and
  noise at sf_low, ``make crossed`` on 646a663). Pulling A3M to VDD in place of the short, or
  pulling O4 high beside it, cured that, but the reset conversion then remembered the signal level
  (0.059 and 0.071 ns of spread at slow_cold, against 0.0014 ns with the weak pull-up; work trees
  of 646a663, extracted core).
- xbr at W/L 2 and xpb0 twice as wide again took 1.9 uV off the noise, but lowered the amplifier
  load to 4.96 uA at typical, and the column line error at fast_hot grew from 0.254 to 0.330 mV
  (whole CI run of defff66).
- A larger capacitor on VG was not tried. The bias start-up takes 196.7 us of the bench's 200 us at
  slow_cold, because IREF alone charges VG, and every pF adds about 25 us.
- A lower gm/id in the sink strings has no headroom at slow_cold, where the upper cascode of the
  bench's sink copy already sits at 39 mV against a vdsat of 98 mV.
- A ten times narrower auto-zero switch cut its own share but raised the loop's (252.0 against
  242.0 uV for the sampling path), and the second auto-zero has 140 ns after CLR to settle.

Other failures on the way
-------------------------

- The core's DRC failed LU.a in the whole CI run of d167f9b. The bias block's pmos row, wider with
  xpbm and the wider xpb0, had p+ more than 20 um from the well ties at its two ends. n-well rows
  now get a tie wherever the run since the last one passes 25 um, as p-tap rows did.
- The model bench found no reset crossing at typical and 177 LSB of error at slow_cold once the
  comparator delay (177 and 203 ns with 1.05 pF) exceeded the 180 ns from the second auto-zero
  release to the reset window. The model passed the short decision between the release and the
  offset step to CMP after T_D, inside the window, and the stop latch ended the conversion at once.
  The transistor comparator's last pole swallows that pulse, so the model's CMP now takes only a
  decision that has held for T_D.
