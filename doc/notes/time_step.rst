Time step of the core conversions
=================================

A whole signoff run of the first landing took 177 CPU-minutes, most of it in 7.8 us core
conversions at a 1 ns maximum step. The step of each bench is chosen by a convergence check: the
coarser step must move no printed figure by more than a tenth of its margin to the limit.

Linearity
---------

Three levels (0, 0.4 and 0.8 V) of the linearity deck at typical, schematic, one core per run:

============  =============  ==============================  =========================
maximum step  CPU per level  T_sig - T_rst at 0, 0.4, 0.8 V  mid-level deviation
============  =============  ==============================  =========================
1 ns          19.3 s         38.84, 2094.15, 4148.58 ns      0.44 ns
4 ns          8.2 s          38.29, 2093.54, 4147.97 ns      0.41 ns
10 ns         6.5 s          37.02, 2092.30, 4146.71 ns      0.43 ns
============  =============  ==============================  =========================

The mid-level deviation is taken from the line through the two end levels.

The 4 ns step moves every conversion by the same 0.6 ns, which the end-point fit removes. The INL
moves by 0.008 LSB against a tenth of its margin of 0.09 LSB, and the gain by 0.00006 ns per LSB.
The linearity and matching decks run at 4 ns.

Matching
--------

Two mismatch samples at slow_cold (`signoff sim signoff/fatramp.toml matching --corner slow_cold
--samples 2`, schematic): at 1 ns the offset sigma was 0.137 LSB and the gain sigma/mean 0.002645;
at 4 ns they were 0.148 LSB and 0.002639. The offset moved by 0.011 LSB against a tenth of its margin
of 0.072 LSB, and the gain by 6e-6 against 0.00023. One sample takes 23 s of CPU at 4 ns.
