Column line at wake with the drawn core
=======================================

At wake the pixel follower charges the column line from VSS while CLR holds the amplifier output
near the clamp's balance point (cycles 0 to 25). The signal level is sampled when AZ is released
at cycle 125, 500 ns after EN, and the line must be within 0.39 mV of its settled level by then
(row ``column_settling``). The first conversion must be within 2 LSB of a settled one (row
``wake``).

Figures below come from the extracted core with the pixel, column sink, sampling switch and level
shifters as schematics. "Deck copy" means the deck that ``signoff sim`` wrote for the named corner,
rerun in ngspice with only the change named, so that waveforms could be saved.

Failure
-------

On commit 4b64b2c the full-well row of benches/column_line.sp misses by a
factor of 13 (``signoff sim signoff/fatramp.toml column_line --corner typical``):

.. list-table::
   :header-rows: 1

   * - corner
     - settle_mid_mv
     - settle_full_mv
     - run
   * - typical
     - 0.243
     - 5.305
     - signoff sim, typical
   * - slow_cold
     - 0.440
     - 5.003
     - deck copy, slow_cold
   * - fast_hot
     - 0.266
     - 5.569
     - deck copy, fast_hot

The waveforms of the typical run show three causes, in this order of weight:

* The sink starts late. Its mirror gate C is pulled to VSS in power-down and is charged only by
  the 0.75 uA from ICOL once VBN is up, so C is at 0.25 V after 100 ns and reaches its level near
  200 ns. Without the sink the follower lifts the line to its zero-current level, 0.13 V above the
  settled one in the full-well row.
* The CLR release at cycle 25 lifts X by 0.12 to 0.15 V (typical) and the line with it. In the
  full-well row the line is already near its level at 100 ns, so this lift is also settled from
  above. In the mid row the line is still rising at the release, which is why that row meets.
* The line settles from above with a time constant near 100 ns, measured between 300 and 500 ns.
  The follower's gate-source capacitance drags the 5 fF photodiode with the line and its body
  effect lowers its gm further. A lift of 75 mV at 100 ns is still 1.4 mV at 500 ns.

The extracted core also couples CLR into VBN with 23.7 fF (``Cw27``) and EN into ICOL with 35.5 fF
(``Cw86``). The CLR release dips VBN by 64 mV for about 20 ns at typical. With ``Cw27`` removed
from the extracted netlist, settle_full_mv was 4.935 mV at typical and 4.681 mV at slow_cold
(deck copies), so this coupling is not the main cause.

Attempts
--------

Every figure is settle_mid_mv / settle_full_mv in mV.

.. list-table::
   :header-rows: 1

   * - change
     - typical
     - slow_cold
     - fast_hot
     - run
   * - first CLR window to cycle 15
     - 1.142 / 4.470
     -
     -
     - deck copy
   * - start-up follower from G onto C (hv NMOS 1/0.5 um, drain VDDH)
     - 0.700 / 3.223
     - 3.373 / 8.130
     -
     - deck copies
   * - C held through power-down: diode drain through an hv NMOS cascode (0.75/1 um, gate G),
       C no longer discharged
     - 0.761 / 2.568
     - 4.606 / 17.174
     - 1.439 / 2.280
     - signoff sim at each corner
   * - held C, first CLR window to cycle 10, 15, 35, 45
     - 2.380 / 1.499, 1.832 / 1.797, 0.215 / 3.627, 1.906 / 5.174
     -
     -
     - deck copies
   * - held C and the sink at 1:16 (xms 4.8/6 um, xmsc 12/1 um), CLR to cycle 25, 15, 35
     - 0.697 / 1.002, 1.099 / 0.713, 0.086 / 1.574
     -
     -
     - deck copies
   * - held C and the sink at 1:16, CLR to cycle 25
     -
     - 30.835 / 33.399
     - 0.970 / 0.454
     - deck copies
   * - sink at 1:16 alone
     - 1.413 / 6.478
     -
     -
     - deck copy
   * - 22 fF cap_cmim from ENH onto C, to lift C at the EN edge
     - 0.964 / 8.815
     - 60.748 / 53.033
     -
     - deck copies
   * - no power-down pull-down on C (xmzc) and no pull-up on P (xmpp), on the shielded core and
       the deck with no floating node (commit 80afb36)
     - 1.562 / 2.734
     -
     -
     - deck copy
   * - the same, with SAM and AZ held through power-down so that CSB starts every row at VSS, on
       the core with the isolated reference and sink-gate wires (commit c047995, taken)
     - 1.265 / 0.115
     - 1.137 / 0.220
     - 0.852 / 0.070
     - signoff sim at each corner

The held gate halved the typical error and moved the wake error at 500 ns from -5.65 to -2.67 LSB
(below), but at slow_cold it made the line worse. There VBN, and with it ICOL, came up within
0.11 V of its level only after 300 ns, while the reconnected diode drained the held C to 0.68 V
against a level near 0.87 V. VBN also settled 60 mV lower than with the discharged gate in the same
deck copy, which was not explained in the time available. The change was reverted.

With the held gate at slow_cold, VBN was 0.09 V at the CLR release, and the release, through the
23.7 fF from CLR, took it to about -0.02 V, where it stayed for the rest of the 3 us row. The bias
cell's start-up at slow_cold is therefore close to a second stable point, and any change that slows
VBN before cycle 25 can leave the amplifier and the sink without current. The 1:16 sink also adds
about 16.5 uW at typical to a power row that is already missed.

The capacitor from ENH lifted C by 0.17 V, but xmzc, still on while ENHB falls, took most of it.

A shorter first CLR window moves the lift earlier but releases X while the line still rises, which
then lifts X and the line in the mid row. No window length met both rows.

Wake
----

The bench's photocurrent is now 30 nA on the 50 fF photodiode, a mid-range row, because 48 nA
gave a near full-scale step with the unclipped reset level. Errors of the first conversion against
the 1.5 us reference, signal window, in LSB (``signoff sim signoff/fatramp.toml wake --corner
typical``):

.. list-table::
   :header-rows: 1

   * - sink
     - delay
     - power-down 1 us
     - power-down 50 us
     - CSB at VSS
   * - discharged C (commit 4b64b2c)
     - 500 ns
     - -5.65
     - -4.21
     - -1.02
   * - discharged C, G pull-up switched at its drain (present)
     - 500 ns
     - -5.62
     - -4.19
     - -1.23
   * - held C (reverted)
     - 500 ns
     - -2.67
     - -2.05
     - -0.01
   * - discharged C, first CLR window to cycle 15
     - 500 ns
     - -4.17
     - -2.81
     - 5.22
   * - held C and the sink at 1:16
     - 500 ns
     - -1.49
     - -0.90
     - 0.08
   * - either
     - 5 us
     - 0.41
     - 0.66
     - 0.52

The rows with the 15-cycle window and with the held C and 1:16 sink come from deck copies of the
same run. The held C with the 1:16 sink would settle by about 493 ns at typical, but it fails the
column line at slow_cold (above).

The bench gives no wake time in any of these runs, because the 5 us conversion is longer than the 1.5 us
reference by more than 0.2 LSB (the sink change did not move these gaps). The reset conversions
agree within 0.02 ns, so I_DIS has settled and the gap is in the signal window. A deck copy of case
0 at 1.5 and 5 us saved PD, COL, CSB and X: PD at the signal sample differed by 0.02 mV and the
charge step, CSB minus X between cycles 124 and 224, by 0.01 mV, so neither the photodiode leakage
nor the line causes the gap. It arises in the signal window itself, as the bias drift described in
``wake_reference.rst``. The typical runs took
4.8, 5.3 and 5.0 CPU-minutes, so three corners exceed the bench's 15 CPU-minute budget.

Negative sink nodes at wake
---------------------------

The sink's cascode gate G fell to -0.78 V about 3 ns after EN at typical, and was back above VSS
after 20 ns (deck copy, 0.05 ns step). When ENHB fell, xmps lifted Q from 1.63 V to VDDH, and the
12 um2 channel of xmpg drew about half of its added hole charge out of G while xmzg let go. The
node S between xms and xmsc sat at -0.23 V in power-down and fell to -0.49 V when xmh pulled the
line down at the end of a row. Both forward-bias n+ junctions to the substrate near the pixel
array.

The switch xmps now sits at the drain of xmpg, between Q and G. In power-down Q rests at VDDH with
the channel already formed, and at wake the switch gives charge to G instead of taking it. A new
switch xmzs holds S at VSS in power-down. In the same deck copy G stays above -7 mV and rises to
its level within 20 ns instead of 90 ns, and S dips to -0.19 V for about 1 ns at the end of the
row. ICOL peaks at 0.79 V (typical), 0.84 V (slow_cold) and 0.78 V (fast_hot). The column line
(``signoff sim signoff/fatramp.toml column_line`` at each corner):

.. list-table::
   :header-rows: 1

   * - corner
     - settle_mid_mv
     - settle_full_mv
   * - typical
     - 0.065
     - 5.272
   * - slow_cold
     - 0.021
     - 4.993
   * - fast_hot
     - 0.060
     - 5.481

The mid row now settles well inside the limit, but the full-well row is unchanged, because its
error comes from the CLR lift and the late mirror gate C.

Open
----

The noise row was checked after the sink change: ``signoff sim signoff/fatramp.toml noise --corner
fast_hot`` gave 478.57 uV with it and 478.54 uV with the sink of commit 4b64b2c, so the row was
already missed before this change.


Both rows stay missed. The remaining levers are in the core: a clamp whose balance point sits
closer to the auto-zero level at the first window while still clearing the second auto-zero at
slow_cold, faster start-up of VBN at slow_cold, and the CLR and EN wires moved away from VBN and
ICOL in the layout.

Failed operating point at slow_cold
-----------------------------------

Every slow_cold figure in the tables above comes from decks whose operating point had failed in
the way described here, so those figures say nothing about the slow_cold corner.


The 61.6 mV at slow_cold of the last whole run did not come from the line. With SAM and AZ low
from the start of the deck, X, Y and CSB float in the operating point, which failed at slow_cold
(gmin and source stepping both failed) and fell back to a transient one. That left IREF near
0.27 V instead of 0.92 V and VBN near 0.12 V, so the column sink drew well under 1 uA through the
whole run. SAM and AZ are now high for the first 20 ns, as in the other rows' decks, and the deck
refuses a figure when IREF moves by more than 20 mV between 10 ns and 8 us. With commit 80afb36 and
the deck change, ``signoff sim signoff/fatramp.toml column_line --corner slow_cold,typical,fast_hot``
gave 4.267, 4.333 and 3.965 mV, all on the extracted core, so the row still misses at every corner by
the mechanisms above.

In the typical deck copy of that run the full-well row shows both mechanisms. At wake CSB still
holds the previous row's reset level and shares it with the line, which jumps to 1.16 V. VBN needs
about 75 ns to reach its level, because PB falls from VDD on the 1.5 uA of xbr, so ICOL and the
mirror gate C follow only after 100 to 150 ns. Until then the follower has no load and lifts the
line to 1.40 V, 0.13 V above its settled level, and the line is still 5.5 mV high at 500 ns. With
C floating instead of discharged in power-down, C starts near 0.6 V and the error falls to 2.7 mV,
which is not enough to take the change.

Mirror left unswitched and CSB at VSS
-------------------------------------

Two changes were taken together. The column sink's mirror is no longer switched in power-down, so P
and C drift only to their diodes' thresholds and C is back near its level within a few tens of
nanoseconds of ICOL. A held C (the diode opened by a cascode on G) settled a little faster in deck
copies, but C then floats in power-down and the operating point at slow_cold failed. The sequencer
also holds SAM and AZ through power-down, so CSB follows the line to VSS at the end of every row
instead of holding the last reset level. At wake the held level was shared with the line, which
jumped to about 1.16 V and was then lifted past its level by the unloaded follower.

Errors of the first conversion at 500 ns against the 1.5 us reference, signal window, LSB
(``signoff sim signoff/fatramp.toml wake --corner typical,slow_cold,fast_hot`` on commit c047995,
extracted core):

=========  ===============  ================  ==============
corner     power-down 1 us  power-down 50 us  long power-down
=========  ===============  ================  ==============
typical    -1.25            -0.60             -0.33
slow_cold  -0.78            -0.60             0.44
fast_hot   -1.53            -0.91             -0.95
=========  ===============  ================  ==============

Every case is within 2 LSB at 500 ns, and slow_cold gives a wake time of 363 ns. At typical and
fast_hot the bench still refuses a figure, because the 5 us conversion moves 0.13 to 0.29 LSB
(typical) and 0.52 to 0.72 LSB (fast_hot) from the 1.5 us one. In a fast_hot deck copy with every
wiring capacitor removed, PD at the signal sample was 0.33 mV higher in the 5 us run, from the
reset device's leakage over the extra 3.5 us, and the charge step was 0.32 mV smaller, which is the
whole gap there. At typical, tying the bias cell's EN switch on halved the gap. Releasing the
photodiode's reset and its light at fixed times before the signal sample, instead of at the start
of the run, made the gaps larger (up to 2 LSB), because the reset was then released with the pixel
selected in some runs and not in others. The column line row still misses at every corner, now by
the mid row.

The whole CI run of commit c1f8809 then stopped one of the 20 matching samples at slow_cold: its
operating point failed (gmin and source stepping) with the unswitched mirror, fell back to a
transient one with IREF at 0.28 V, and its reset conversion did not cross. In a copy of that deck,
restoring either the pull-up on P or the pull-down on C let the operating point converge; with
no current in the PMOS diode, P had no well-conditioned level. P is pulled up again, and C stays
unswitched. In a typical wake deck copy this moved the 500 ns error of the 1 us power-down from
-1.31 to -1.61 LSB, and at fast_hot from -1.82 to -2.03 LSB before the photodiode correction.

With P pulled up, ``signoff sim signoff/fatramp.toml wake --corner fast_hot`` gave 543 ns, over the
500 ns row, because P again starts from VDDH and falls only on ICOL. A 13 fF cap_cmim (3/3 um) from
ENHB onto P now pulls P down as ENHB falls at wake. In the fast_hot deck copy the 500 ns error of
the 1 us power-down went from -2.03 LSB (pulled up) through -1.74 (2/2 um) to -1.48 LSB (3/3 um),
and with that device the same command at every corner on commit cb5c09c gave 396, 478 and 432 ns
(typical, slow_cold, fast_hot), reference gaps of at most 0.051 LSB and errors at 500 ns of at
most -1.55 LSB. The matching row ran all 20 samples at slow_cold with it (offset sigma 0.363 LSB).


Fix
---

The column sink's gates keep their level through power-down and are held from wake to the column
hold (``column_sink_hold.rst``), so the sink draws its current from the first nanosecond of wake
and the line settles from below on the follower alone. The clamp release still lifts X, but the
line is far below its level then. The column line bench now runs each row once right after the
long power-down of its operating point and once after 0.5 us of power-down.

``signoff sim signoff/fatramp.toml column_line`` on commit dec03ff (sink at 11 uA), worst of the
four cases, extracted core:

=========  ==========
corner     settle_mv
=========  ==========
typical    0.106
slow_cold  0.096
fast_hot   0.219
=========  ==========

At fast_hot the line now comes from above: it overshoots by about 0.5 mV at 300 ns and comes back
with a tail near 100 ns, 0.13 mV above its level at the sample. With the sink at 8 uA the same
bench gave 0.128, 0.106 and 0.093 mV, but the wake row at slow_cold was 462 ns against the 450 ns
target.
