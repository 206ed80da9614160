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

Conversion decks
----------------

The convert_rows and convert_full decks simulate the whole column with the logic co-simulated. The
full-well row of convert_full was run at typical (extracted core) with each maximum step:

============  ======  =====  ====  ======  =========
maximum step  solver  CPU    code  ideal   error_pct
============  ======  =====  ====  ======  =========
1 ns          sparse  214 s  958   933.19  2.423
1 ns          KLU     203 s  958   933.19  2.423
1.5 ns        KLU     184 s  958   933.21  2.421
1.9 ns        KLU     176 s  958   933.10  2.432
3 ns          KLU     88 s   none  none    none
============  ======  =====  ====  ======  =========

At 3 ns the step is longer than the 2 ns phase of the clock, the co-simulated logic misses edges,
and the row's code is never latched. Both decks run at 1.5 ns with KLU. The coarser 1.9 ns step
moves error_pct by 0.011 against a tenth of its margin of 2.58 % FS (0.26), and the code not at
all. The three-row deck of convert_rows gave a worst_error_pct of 2.422 at 1 ns (the CI run of
commit cb5c09c, and again here in 614 s of CPU without KLU), 2.439 at 1.5 ns (562 s of CPU) and
2.452 at 1.9 ns (529 s), with the codes 67, 574 and 958 in order and valid at both new steps. The
convert_over deck already ran at 1.9 ns with KLU, where every row codes the clamped 1023, and was
not studied again.

Logic decks of the power bench
------------------------------

The logic decks keep the 1 ns maximum step. Between clock edges the step is already set by the
edges of the 1,600 transistors, not by the maximum step. A 2 ns maximum step on a 28-cycle copy of
the counting deck (569 s, a counting current of 59.99 uA over cycles 10 to 26) took 2.85 s of CPU
per simulated ns against 2.33 s for the 44-cycle deck at 1 ns, so a coarser step saves nothing.
With reltol raised from 1e-4 to 1e-3, and separately with method=trap in place of gear, the
counting deck stopped before 8 ns with "timestep too small" on node EN.

Wake
----

The wake runs keep their 10 ns maximum step. In "Wake bench: the reference drifts after enable"
(section Time step) a 20 ns step moved an error at 350 ns by 0.21 LSB, more than a tenth of its
margin.

Solver
------

KLU shortens the core decks little, because the time goes into the PSP device evaluations. One
level (0.4 V) of the linearity deck at typical on the extracted core took 27.8 s with the default
solver and 25.6 s with KLU, with the same signal and reset times to 1 ps. The linearity, matching
and model decks keep the default solver.

The later study in "Solver tolerance of the benches" found KLU twice as fast on these decks at
slow_cold, and they now run with KLU at reltol=1e-3.
