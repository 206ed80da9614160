Run time of the power bench
===========================

The first power bench simulated the analog row and the synthesized column logic in one deck. It
did not finish within signoff's 45 minutes, because the 1,600 transistors of the logic were
evaluated at every time point of the 8 us analog row, and the logic's own phases took about
4 s a cycle.

Fix
---

The power bench is a command (``benches/power.py``) that runs the analog row (about 20 s) and the
three clocked logic phases as separate decks side by side. Each logic deck first ran 112 cycles
and measured the last 100, then stopped the clock and measured the power-down current.

Measured cycles
---------------

With 112 cycles in each logic deck the counting phase ran 36.6 minutes on one core at typical, and
the clock and window phases 14.7 and 16.0 minutes (``signoff sim signoff/fatramp.toml power
--corner typical``). The whole bench took 67.5 CPU-minutes and 36.7 minutes of wall time, and the
rest of a CI run waited on the counting phase.

The logic decks now run 44 cycles and average the phase current over cycles 10 to 42. In the
counting phase these cycles take the signal counter through 32 counts, a whole period of its five
low stages, so every carry length of those stages occurs as often as in a longer window. The
clock and window phases repeat every cycle once the window state has settled. The clock stops
after cycle 44, and the power-down current is averaged over the same 80 ns, 52 ns after EN falls.

A phase can't be cut into pieces that run side by side without changing what it measures. The
ripple counters have no preset, so a piece that starts at a later count has to count there from
reset, and the last piece would run as long as the whole phase. The four decks (row, clock,
counting, window) still run side by side.

Both forms were run once at typical on the same netlists, each logic deck on one core:

=======================  ================  ================  ==========
figure                   112 cycles        44 cycles         change
=======================  ================  ================  ==========
clock phase current      7.0940 uA         7.1078 uA         +0.19 %
counting phase current   60.2923 uA        60.2141 uA        -0.13 %
window phase current     7.1010 uA         7.1258 uA         +0.35 %
stopped current          6.178 nA          6.309 nA          +2.1 %
VDDC charge at wake      2.698 pC          2.698 pC          0
avg_uw                   110.43 uW         110.37 uW         -0.06 uW
clock deck, one core     879 s             382 s
counting deck, one core  2196 s            856 s
window deck, one core    959 s             493 s
=======================  ================  ================  ==========

The average power moves by 0.06 uW against a tenth of its margin to the 150 uW limit (3.96 uW).
The 32 cycles replace the 100 cycles of each phase that the design review names for item F12, and
the phases are still weighted by their length in the row.
The stopped current enters the row for 125 of its 2000 cycles and moves the average by less than
0.001 uW. The whole bench at typical now takes 1867 s of CPU and 945 s of wall time, set by the
counting deck, and gives the same 110.37 uW.
