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

On the present design (commit 4b64b2c) the full-well row of benches/column_line.sp misses by a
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
   * - sink at 1:16 alone
     - 1.413 / 6.478
     -
     -
     - deck copy

The held gate halved the typical error and moved the wake error at 500 ns from -5.65 to -2.67 LSB
(below), but at slow_cold it made the line worse. There VBN, and with it ICOL, came up within
0.11 V of its level only after 300 ns, while the reconnected diode drained the held C to 0.68 V
against a level near 0.87 V. VBN also settled 60 mV lower than with the discharged gate in the same
deck copy, which was not explained in the time available. The change was reverted.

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
   * - discharged C (present)
     - 500 ns
     - -5.65
     - -4.21
     - -1.02
   * - held C (reverted)
     - 500 ns
     - -2.67
     - -2.05
     - -0.01
   * - either
     - 5 us
     - 0.41
     - 0.66
     - 0.52

The bench gives no wake time in either run, because the 5 us conversion is longer than the 1.5 us
reference by more than 0.2 LSB (the sink change did not move these gaps). The reset conversions
agree within 0.02 ns, so I_DIS has settled and the gap is in the signal step. Each typical run took
4.8 and 5.3 CPU-minutes, so three corners exceed the bench's 15 CPU-minute budget.

Open
----

Both rows stay missed. The remaining levers are in the core: a clamp whose balance point sits
closer to the auto-zero level at the first window while still clearing the second auto-zero at
slow_cold, faster start-up of VBN at slow_cold, and the CLR and EN wires moved away from VBN and
ICOL in the layout.
