Run time of the power bench
===========================

The first power bench simulated the analog row and the synthesized column logic in one deck. It
did not finish within signoff's 45 minutes, because the 1,600 transistors of the logic were
evaluated at every time point of the 8 us analog row, and the logic's own phases took about
4 s a cycle.

Fix
---

The power bench is a command (``benches/power.py``) that runs the analog row (about 20 s) and the
three clocked logic phases as separate decks side by side. Each logic deck runs 112 cycles and
measures the last 100, then stops the clock and measures the power-down current. The row then
takes about as long as one logic phase, near 15 minutes.
