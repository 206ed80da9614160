Column sink with held gates
===========================

The column sink draws its current, 11 uA, through a cascode (xmsc, gate G) from xms (gate C). Both gates
are driven by an always-on replica while the line does not matter, and held on capacitors while
it does, from wake to the column hold at cycle 300. The replica's noise is then frozen before the
first auto-zero sample and cancels between it and the hold, and the sink draws its current from
the first nanosecond of wake in every row, the first one after a long power-down included.

Circuit
-------

=============================  ===========================================================
part                           what it does
=============================  ===========================================================
xcol1 to xcol8 (bias cell)     eight hv units of 0.3/10 um on IREF, about 9 nA into ICOL
xms, xmsc                      the sink, 7.2/6 um under a 6/1 um cascode
xmpr, xmpc, xmpq               hv PMOS mirror on VDDH: ICOL once into the cascode replica,
                               twice into the gate replica
xmr1 to xmr16                  gate replica, one 0.3/160 um device at the sink's density
xmq1, xmq2                     cascode replica, two diodes
xsc1, xsc2, xsg1, xsg2         hold switches, on while ENHB or SAMHB is high
xch, xcg                       hold capacitors, 1 pF on C and 0.25 pF on G (typical)
xmcut, xmoff                   cut the sink at its cascode while EN is low (ENH) and from
                               about 70 ns after the column hold (K)
xkp, xkn, xck                  K, which falls slowly after SAM so the line stays put until
                               the sampling switch has opened
xmh                            holds the line at VSS in power-down (F1)
=============================  ===========================================================

The replica draws 36 nA from VDDH at fast_hot (the VDDH part of the power-down current, below).
The gates track it whenever EN is low or SAM is low, which is power-down and every cycle after the
column hold. SAM is asserted from the end of a row through power-down until cycle 300, so the
gates are held exactly from wake to the column hold.

Options not taken
-----------------

* A gate sampled only while the line is idle, with no replica in power-down. After a long
  power-down its charge is gone, so the first row runs with no sink current through its signal
  sample, the failure of J1 again.
* A low-pass filter on the gate with a bypass that recharges it after wake. To recharge by cycle
  75 its capacitor can be about 0.14 pF, whose kT/C and filtered mirror noise are too large for the
  column path's 110 uV.
* A refresh row after power-down. The first code would come 8.5 us after EN, which eases the wake
  row.

Sink current
------------

The first cut ran the sink at 3.45 uA, because the replica's ratio gave less current than its
size suggested. ``signoff sim signoff/fatramp.toml column_line --corner typical`` on commit
d876d81's circuit with that sink gave 2.105 mV. The line settles from below with a tail of 90 to
115 ns. Two effects set it. The follower charges the 1 pF line and Cs, and the auto-zeroed X
recovers from the CLR release at cycle 25 with the amplifier's loop time constant, drawing current
through Cs from the line (X was still 0.56 mV off at the sample). Both fall with the follower's
transconductance.

Deck copies of that run at typical with only xms widened (mid row, line at the sample against
the line 1.4 us later):

============  ============  ================
xms width     sink current  error at 500 ns
============  ============  ================
2.4 um        3.45 uA       2.698 mV
3.5 um        5.20 uA       0.940 mV
4.9 um        7.49 uA       0.238 mV
5.6 um        8.67 uA       0.095 mV
============  ============  ================

A first CLR window of 15 cycles made it worse (1.884 mV at 5.2 uA). With xms 5.2 um wide, near
8 uA, ``signoff sim`` of column_line on d876d81 gave 0.128 mV at typical, 0.093 mV at fast_hot
and 0.106 mV at slow_cold.

Wake
----

The wake row at slow_cold then gave 462 ns (``signoff sim signoff/fatramp.toml wake --corner
slow_cold`` on commit f1dc7ce), against the 450 ns target. Its long power-down case sets it: at
the 350 ns delay the signal conversion was 7.9 LSB off, of which the line's 2.7 mV shortfall is
3.5 LSB. The rest comes from X, which was still falling by about 8 mV every 50 ns at 300 ns after
EN, because the amplifier's bias comes up more slowly after a long power-down. The recorded
attempts on this row:

1. Sink at 8 uA (xms 5.2 um), commit f1dc7ce: 462 ns at slow_cold, 348 and 397 ns for the 1 us
   and 50 us power-downs.
2. Sink at 11 uA (xms 7.2 um), deck copies of the same run's long power-down case at 350, 500 and
   1500 ns: the line's shortfall fell to 1.5 mV and the conversion error to 5.1 LSB. Taken
   (commit dec03ff): 443 ns at slow_cold and 345 ns at typical. Its column settling is 0.219 mV
   at fast_hot, where the line now overshoots (``wake_line_settling.rst``).

In the CI run of commit beaf6a4 the two cases that start inside a previous row fell back to a
transient operating point at fast_hot, because the line and CSB rest on leakage alone after the
previous row's hold, and one run did not cross. Bench inductors on the held gates with SAM high
at the start broke the transient instead (timestep too small at slow_cold and fast_hot). The deck
now gives every node 1 Tohm to ground. ``signoff sim signoff/fatramp.toml wake`` on commit 7fd91c3
gave 345 ns at typical, 433 ns at slow_cold and 345 ns at fast_hot, with no transient operating
point in any of the 45 runs.

The remaining error is the amplifier's bias wake, which belongs to the core. The cut after the
column hold keeps the 11 uA sink's cost to the first 300 cycles of the row.

Power
-----

At 8 uA for the whole row the sink cost more than the ICOL chain saved. A deck copy of the power
bench's analog row at typical on d876d81 drew 28.57 uA from VDD and 8.32 uA from VDDH on average,
61.8 uW against the 56.8 uW of the run of cb5c09c, or about 115 uW with the column logic against
the 110 uW target. The line does not matter after the column hold, so the sink is cut there
(xmoff). The same deck with the cut drew 2.22 uA from VDDH (41.6 uW analog). The line then
rises to the follower's zero-current level, which couples 0.22 mV onto the held CSB through the
open sampling switch and moves the full-well signal time by 1.23 ns (0.31 LSB). The line sits at
the pixel's reset level at the hold in every row, so this is an offset that does not depend on
the signal. K falls about 20 ns after the switch has opened, so the line has not moved before it
is open.

Held nodes at fast_hot
----------------------

The column line bench prints the steps of both held gates in its first row, which starts from
the power-down operating point (``signoff sim signoff/fatramp.toml column_line --corner fast_hot``
on commit dec03ff):

========================================  ===========  ============
figure                                    gate C       cascode G
========================================  ===========  ============
step 2 ns after wake (switch injection)   5.26 mV      5.70 mV
step by the signal sample                 19.64 mV     52.97 mV
droop from the sample to the hold         0.1 uV       3 uV
========================================  ===========  ============

The gate's further step after the opening comes from the sink's own channel as its source rises
with the line. Both steps are the same in every row and only set the sink's current, about 0.9 uA
above the replica's ratio. The droop over the 700 ns between the samples is far below what moves the
line by 1 uV. In power-down the gates are driven by the replica, so a power-down of any length
leaves them at the same level. The noise bench's kT/C of the held gates is 59 uV at the line as an
offset of each row, and 2.5 uV in the difference of the samples (noise bench on 039232b,
fast_hot).

Start of a wake run inside a row
--------------------------------

With EN and SAM both high at the start of a deck the held gates float in the operating point. The
wake bench's two cases that start inside the previous row did exactly that, the operating point
failed at slow_cold and the transient one left the bias unsettled, so those cases gave no
crossing. The previous row is past its column hold at its end, so those cases now start with SAM
low and raise it with the end of the row, as the sequencer does (see Wake above for the rest).

Operating points with the gates held
------------------------------------

Every deck that starts with EN and SAM high holds the gates from its first instant, so nothing
sets their level in the operating point. The pixel transfer bench did so, and each point of its
DC sweep fell back to a transient operating point, which took it from half a minute to more than
half an hour at slow_cold. It now keeps the gates at their replica's level through bench
inductors, as the noise bench does. The stability, start-up and model DC decks tie SAMHB high,
so the gates track their replica and the sink is cut, as after the column hold.
