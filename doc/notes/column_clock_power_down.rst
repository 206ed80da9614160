Column clock in power-down
==========================

Between rows the sequencer runs on the 250 MHz clock, which never stops, and the column logic's
CLK was that clock. Two cells of the column logic take it on a clock pin: the window clock gate
(sg13g2_lgcp_1) of the counting part and the gate that forms LATCH and not CLK (a nor2b) in the
hold part. The column's clock input buffer (sg13g2_buf_1), which the power bench counts with the
column, switches with it.

Failure
-------

The powerdown bench had stopped its clock source after five cycles and put the clock buffer on a
supply of its own, so it measured a state that the shipped sequencer never reaches. With the clock
running into the column's clock input buffer, counted with the column, the bench gave at fast_hot
(``signoff sim signoff/fatramp.toml powerdown --corner fast_hot``, commit d1b8f6d, extracted core,
schematic logic cells):

=============================================  ==========
supply                                         current
=============================================  ==========
analog column, VDD with IREF                   0.4573 uA
analog column, VDDH                            0.0364 uA
hold part, VDD                                 0.2601 uA
header                                         0.0212 uA
clock input buffer, with the column's pins     6.6724 uA
total, against at most 1 uA                    7.4475 uA
=============================================  ==========

Cause
-----

Neither clock pin of the column logic was gated by EN, and the column's clock input buffer and
every clock pin behind it were charged and discharged at 250 MHz through the whole power-down.
The Liberty input capacitances alone (4.9 fF on the lgcp_1 and 2.9 fF on the nor2b) come to
about 2.6 uA at 1.32 V and 250 MHz.

Fix
---

The sequencer gates the columns' clock. Its clock gate (``column_gate``, an sg13g2_lgcp_1 in
``rtl/fatramp_sequencer.sv``) takes EN as its enable and drives COLUMN_CLK, which every column
takes as its CLK. The gate latches EN while the clock is low, so it passes the edges that start
cycles 1 to 1875 of a row, including the edge on which EN falls, which still closes the output
latches. From there on COLUMN_CLK stays low and no clock pin of the column moves. The row timing
is unchanged. A gate in each column was not taken, because its own clock pin on the running clock
would cost 0.8 to 1.6 uA at 1.32 V and 250 MHz, by the kit's Liberty pin capacitances of 2.3 to
4.9 fF (a calculation, not a run).

The same bench with the gate between the clock source and the column's buffer gives 0.765 uA at
fast_hot, 0.0059 uA of it in the clock input buffer, and the column clock stays within 10 uV of
VSS (whole CI run of commit fe68258, extracted core, schematic logic cells). The gate itself draws
3.77 uA, once for the whole array.

The logic bench now checks that COLUMN_CLK never rises while EN is low and passes exactly 1875
edges in each row, and the reset test counts COLUMN_CLK among the outputs. In the flow the gate's
enable is timed by the lgcp_1's clock gating check, with 0.458 ns of hold slack at the slow corner
and setup met, and the worst slacks of the three modules are unchanged.

Bench
-----

Three microseconds of a running clock with the logic at transistor level did not finish within
signoff's 30 minutes, because every time point evaluates about 3,000 transistors and the clock
edges set the step. The bench therefore starts from the operating point with EN low, which a
power-down of any length reaches once VDDC has decayed through the header (about 2.5 us at
fast_hot), with the output latches set to code 63 and VALID on their own loops. The analog
column's current at that operating point was within 1e-6 of its average over 2 to 3 us in the
former bench (0.4573 uA).

The measure covers ten whole cycles after five cycles of the running clock. Against 25 cycles after
20, run as copies of one ``signoff sim`` deck on the same netlists at fast_hot, no current moved by
more than 0.25 %:

=========================================  ===================  ===================
run                                        20 + 25 cycles       5 + 10 cycles
=========================================  ===================  ===================
without the gate, total                    7.4475 uA            7.4295 uA
with the gate, total                       0.7650 uA            0.7650 uA
with the gate, ngspice CPU time            216 s                55 s
=========================================  ===================  ===================
