Column logic power
==================

The column logic is split in two modules of rtl/fatramp_column.sv. The counting part
(fatramp_column_count: synchronizer, window state and two ripple counters) runs from VDDC behind
the PMOS header of cells/logic_supply.spice, which EN turns off between rows. The output part
(fatramp_column_hold: ten output latches, VALID and the isolation gates) stays on VDD.

Counting part
-------------

The window clock runs from the first edge of a window until the edge after the synchronized CMP
has risen in the armed state, and then stops for the rest of that window. The synchronizer is the
only logic on it. The window state (flush, armed, stopped) has its own clock gate, which passes an
edge only when one of those bits changes. The first stage of each ripple counter is clocked by a
gate enabled while the window counts, and each further stage toggles on the falling edge of the one
below. The signal window has an 11-bit counter and the reset window an 8-bit one, and the code is
PEDESTAL + N_sig - N_rst, clamped to 0 to 1023. The counters are cleared while LOAD is high.

Output part
-----------

The latches are open in the low half of the LATCH cycle (cycle 1874) and close at the edge that
starts cycle 1875, on which EN falls. Their inputs are NAND gates with EN (the counting part gives
the code inverted), so the latches see a fixed level while VDDC is off. LOAD releases VALID
through the latch's reset. The kit has no isolation or retention cell, so these are ordinary cells.

The sequencer asserts LOAD in cycle 200 (row_timing.inc). VDDC is within 1 % of VDD 7.1 ns after
EN at typical (power bench) and 10.9 ns after EN at slow_cold (the power bench's logic deck run by
hand with the slow_cold models). The logic bench loses the counting part's state while EN is low
and checks that LOAD comes at least 200 ns after EN and before the signal window.

Failure
-------

The first form of the split logic drew 95.4 uA at typical while counting (logic deck of the power
bench, counting phase, run by hand on the synthesized netlist), nearly as much as the 107 uA of the
single-clock logic before it.

Cause
-----

The adder and the clamp took the ripple counters' outputs directly. Each count moves the counters
through one or more intermediate values while the carry ripples, and every one of them ran through
the 12-bit adder, the clamp and the ten outputs to the isolation gates.

Fix
---

The counters reach the adder through gates that are closed while UP or DOWN is high, so the sum
is formed once after each window. The code settles at the end of the reset window, more than three
cycles before the latch opens, which the flow's constraints give as a multicycle path. The counting
current fell to 60.3 uA at typical.

Results
-------

All figures are from the schematic of logic_supply and the synthesized netlists at transistor
level.

=========================================  ==========  ===========================================================
figure                                     value       run
=========================================  ==========  ===========================================================
average power, whole column                109.39 uW   ``signoff sim signoff/fatramp.toml power --corner typical``
column logic share                         52.89 uW    same run
analog column share                        56.5 uW     same run
logic current while counting               60.3 uA     same run, counting phase
logic current while not counting           7.1 uA      same run, clock and window phases
VDDC charge at each wake                   2.7 pC      same run
power-down current, whole column           0.7241 uA   ``signoff sim signoff/fatramp.toml powerdown --corner fast_hot``
always-on logic on VDD                     0.2483 uA   same run
through the header                         0.0239 uA   same run
VDDC droop while counting, slow_cold       32 mV       logic deck at slow_cold, run by hand
=========================================  ==========  ===========================================================

The power row (150 uW) and the power-down row (1 uA) are met. The logic's own power target of
40 uW is not. Counting takes 289 fJ a cycle at typical, and the full-well row of the power bench
counts 1394 of its 2000 cycles, which gives 50.4 uW of the 52.89 uW. The logic deck, run by hand
at typical with the window open and CMP held high (no counting), drew 32.0 uA. The window clock,
the synchronizer and the three clock gates on the window clock therefore take about 119 fJ a cycle
above the 34 fJ of the idle clock, and the counter itself about 136 fJ. The levers left are the clock gates on the window clock (each
costs about 14 fJ a cycle while its gate is closed) and the first ripple stages.

The power-down figure holds the code 63 with VALID high. A latch holding a one leaks about 5 nA
more than one holding a zero at fast_hot, so a code with more ones exceeds the always-on target of
0.25 uA. The routed output part also carries four clock buffers and NAND gates sized up by the flow,
which the synthesized netlist of the bench does not have.
