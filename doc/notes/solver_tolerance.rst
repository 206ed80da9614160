Solver tolerance of the benches
===============================

Every ngspice run of the column and core configurations starts from signoff's header, which holds
``.option seed=1 reltol=1e-4`` because ``[spice] options`` is ``reltol=1e-4`` in
``signoff/fatramp.toml`` and ``signoff/core.toml``. A bench that runs with another tolerance or with
KLU says so in its own deck. Each setting was chosen by the rule of the step studies ("Time step of
the core conversions"): a looser setting is taken only where it moves no printed figure of the bench
by more than a tenth of that figure's margin to its limit, at the corner where the bench's row is
closest to its limit. A figure that has no limit must stay within what the bench's own checks or its
row need.

Settings in use
---------------

============  =========================  ==============================  ==================
bench         deck options               runs in a CI run                CPU-min in a CI run,
                                                                         before and after
============  =========================  ==============================  ==================
linearity     ``klu reltol=1e-3``        3 corners                       12.2, 6.3
model         ``klu reltol=1e-3``        3 corners, 3 under its fault    26.7, 14.0
matching      ``klu reltol=1e-3``        20 samples                      13.4, 6.8
wake          ``klu``                    3 corners                       11.5, 10.9
convert_rows  ``klu reltol=1e-3``        1                               3.9, 3.6
convert_full  ``klu reltol=1e-3``        3 corners                       3.8, 3.5
convert_over  ``klu reltol=1e-3``        3 corners at 3 photocurrents    11.1, 10.3
power         row and blocks ``klu       1                               17.3, 17.1
              reltol=1e-3``, logic as
              before
startup       ``klu``, 100 ns step       3 corners, 3 of core.toml       5.3, 1.6
column_line   as before                  3 corners                       2.3, 2.3
powerdown     as before                  1                               1.3, 1.3
noise         as before                  3 corners                       0.7, 0.7
pixel_transf  as before                  3 corners                       0.5, 0.5
stability     as before                  3 corners, 3 under its fault    0.4, 0.4
total                                                                    110.4, 79.2
============  =========================  ==============================  ==================

The CPU-minutes are those of the ngspice runs alone, summed over the runs of a CI run from the runs
of each bench in this study, which took each corner or sample once (section Whole run). The convert
decks ran with KLU already. The model options apply to every deck of the model bench
(``model_dc.sp``, ``model_row.sp``, ``model_sink.sp`` and its conversion deck).

How a deck sets its own options
-------------------------------

ngspice applies ``.option`` lines in the order of the netlist, and a later line overrides an earlier
one. signoff writes its header at the top of every plain deck, and each command bench includes
``$SIGNOFF_HEADER`` before its own deck, so an ``.option`` line anywhere in a bench's deck wins over
the header. An ``option`` command in the control section also wins, but only until the next
``reset``, which reads the netlist again. The matching, column_line and start-up decks reset between
their runs, so every bench sets its options with ``.option`` lines. ``tests/test_option_order.py``
checks both cases on a diode deck whose number of time points depends on reltol.

No single setting in ``[spice] options`` passes every bench, so it stays at ``reltol=1e-4``:

* At reltol=1e-3 the powerdown deck and the logic decks of the power bench stop with "timestep too
  small" (nodes IREF and EN), and the wake bench refuses its own 1.5 us reference.
* KLU breaks ``.noise``, so the noise deck must run with the default solver.

Operating point
---------------

Runs of each deck cut after the operating point and a 2 ps transient, less the same deck cut
before its first analysis (netlist and set-up), give the time of the operating point itself:

==============================  ===============  =========  =====
run                             operating point  whole run  share
==============================  ===============  =========  =====
linearity level, slow_cold      1.8 s            21 s       9 %
wake after 50 us, slow_cold     1.0 s            25 s       4 %
powerdown, fast_hot             5.0 s            78 s       6 %
power logic, counting           5.5 s            490 s      1 %
convert_over, slow_cold         about 2 s        83 s       2 %
==============================  ===============  =========  =====

Summed over the runs of a CI run at the former settings, the operating points took about 7
CPU-minutes, 6 % of the ngspice time, even though nearly every run reaches them only through gmin
stepping. A start from the power-down state or other operating-point options could save part of
that at most, and were not pursued.

Linearity
---------

17 levels at slow_cold, where the INL is closest to its 1 LSB limit (margin 0.58 LSB, a tenth
0.058 LSB):

==================  ======  =========  ==============  ===========================
setting             CPU     INL (LSB)  gain (ns/LSB)   worst comparator delay (ns)
==================  ======  =========  ==============  ===========================
reltol=1e-4         361 s   0.4195     4.0592          94.826
1e-4, KLU           191 s   0.4228     4.0592          94.827
3e-4, KLU           154 s   0.4204     4.0590          95.016
1e-3                247 s   0.4423     4.0591          94.987
1e-3, KLU           139 s   0.4423     4.0591          94.986
3e-3, KLU           115 s   0.5323     4.0583          94.653
==================  ======  =========  ==============  ===========================

reltol=1e-3 moves the INL by 0.023 LSB, 3e-3 by 0.113 LSB, more than the tenth. With 1e-3 and KLU
the INL was 0.2341 LSB at typical (0.2278 before) and 0.1984 LSB at fast_hot (0.1853 before), and
the 17 levels took 118 s and 121 s (192 s and 180 s before). Started side by side at slow_cold,
one ngspice run at a time each, the two settings took 209 s and 447 s. An 8 ns step at 1e-3 with KLU missed
the crossing of the 0.7 V level and quantized the others to about 2.6 ns, so the step stays 4 ns.

Model
-----

At slow_cold, where the model agreement is closest to its 2 LSB limit (margin 1 LSB, a tenth
0.1 LSB):

==================  ======  ===========  ===========  ======  =========
setting             CPU     error (LSB)  DNL (LSB)    T_D/ns  I_DIS
==================  ======  ===========  ===========  ======  =========
reltol=1e-4         415 s   1.000        0.0002       95.30   320.54 nA
1e-4, KLU           197 s   1.001        0.0002       95.30   320.54 nA
3e-4, KLU           173 s   1.022        0.0002       95.51   320.54 nA
1e-3                286 s   0.983        0.0002       95.35   320.54 nA
1e-3, KLU           157 s   0.985        0.0002       95.35   320.54 nA
3e-3, KLU           133 s   1.101        0.0002       95.12   320.54 nA
==================  ======  ===========  ===========  ======  =========

C_S stays 1665.8 fF in every run. At 1e-3 with KLU the error read 0.816 LSB at typical (0.808
before) and 0.656 LSB at fast_hot (0.653 before), in 137 s and 127 s (205 s and 180 s before).
Started side by side at slow_cold, one ngspice run at a time each, they took 235 s and 469 s. 3e-3
moves the error by 0.101 LSB, just over the tenth.

Matching
--------

Four mismatch samples at slow_cold (``--samples 4``), the same draws at each setting. The row is the
sigma of the offset (limit 1 LSB, 0.396 LSB in the last whole run, a tenth of the margin 0.060 LSB)
and the sigma/mean of the full-scale span (limit 0.005, 0.00319, a tenth 0.00018):

==================  ============  ======================================  =================================
setting             CPU a sample  offset (LSB), samples 1 to 4            span (LSB), samples 1 to 4
==================  ============  ======================================  =================================
reltol=1e-4         40 s          8.9600, 9.3036, 8.4962, 8.6418          1042.11, 1036.04, 1035.39, 1046.65
1e-4, KLU           21 s          8.9696, 9.3040, 8.4969, 8.6423          1042.10, 1036.04, 1035.39, 1046.65
3e-4, KLU           18 s          8.9818, 9.2961, 8.4516, 8.6530          1042.11, 1036.01, 1035.37, 1046.64
1e-3                29 s          8.9856, 9.3145, 8.5068, 8.6111          1042.07, 1035.98, 1035.34, 1046.67
1e-3, KLU           17 s          8.9863, 9.3153, 8.5070, 8.6115          1042.07, 1035.98, 1035.34, 1046.67
3e-3, KLU           14 s          8.9080, 9.2884, 8.5211, 8.6959          1042.23, 1036.10, 1035.30, 1046.60
==================  ============  ======================================  =================================

At 1e-3 with KLU no sample's offset moves by more than 0.031 LSB and no span by more than 0.06 LSB
(6e-5 of the mean). The whole row of 20 samples, run side by side under the same load, gave:

==================  ======================  ===================  ===========
setting             offset sigma (LSB)      span sigma/mean      CPU
==================  ======================  ===================  ===========
reltol=1e-4         0.3962                  0.0031925            944 s
1e-3, KLU           0.4033                  0.0032014            479 s
==================  ======================  ===================  ===========

The offset sigma moves by 0.0071 LSB and the gain by 9e-6, each under a tenth of its margin. Single
samples moved by up to 0.094 LSB in offset and 0.09 LSB in span.

Wake
----

At slow_cold, where the wake time is closest to its 500 ns limit (433 ns, a tenth of the margin
6.7 ns). The bench refuses a run whose 1.5 us reference moves by more than 0.2 LSB up to 5 us, and
prints that move for each case (``reference_gap_*``):

==================  ======  =======  ===================================  ====================
setting             CPU     time_ns  reference gaps of the signal,        error at 350 ns
                                     pd1us, pd50us, pd_long (LSB)         after 50 us (LSB)
==================  ======  =======  ===================================  ====================
reltol=1e-4         260 s   433      0.025, 0.056, 0.020                  1.239
1e-4, KLU           233 s   433      0.025, 0.056, 0.020                  1.239
3e-4                220 s   434      -0.060, -0.035, 0.007                1.317
3e-4, KLU           190 s   434      -0.060, -0.034, 0.007                1.317
1e-3                211 s   none     -0.306, -0.295, 0.466                none
==================  ======  =======  ===================================  ====================

At 1e-3 the reference moved by up to 0.47 LSB and the bench gave no wake time. At 3e-4 the wake
time moves by 1 ns, but the reference gaps move by up to 0.091 LSB against a tenth of their margin
to the bench's own 0.2 LSB (0.014 LSB), so the bench keeps reltol=1e-4 and takes KLU alone, which
moves no printed figure by more than 0.01 LSB. With KLU the 15 runs took 211 s at typical (220 s
before) and 208 s at fast_hot (208 s), and at slow_cold 334 s against 352 s when both ran side by
side under a heavier load, so KLU saves about 5 %.

Power
-----

The logic decks take 990 s of the bench's 1037 s at typical (counting 490 s, window 280 s, clock
229 s) and already run with KLU. Every looser setting tried on the counting deck either stopped or
ran longer:

===============================  ================================  ===================
counting deck options            result                            phase current
===============================  ================================  ===================
reltol=1e-4                      490 s                             60.214 uA
reltol=3e-4 or 1e-3              "timestep too small" at 7.5 ns,
                                 node EN, as VDDC comes up
1e-3 or 3e-4 with itl4=40        the same
trtol=20                         the same
abstol=1e-10 vntol=1e-5          486 s                             60.217 uA
1e-3 chgtol=1e-16                622 s                             60.641 uA
3e-4 trtol=1                     558 s                             60.324 uA
===============================  ================================  ===================

The logic decks therefore keep reltol=1e-4. A run that loosens reltol after VDDC has settled, by
``stop`` and ``resume`` with a new ``option``, stopped without convergence. The counting deck spends
31 s of its 490 s after its measured cycles (a run to 232 ns took 459 s), so ending it earlier
would save little.

The analog row and the block-by-block row take reltol=1e-3 with KLU (13 s and 12 s against 19 s and
16 s). The signal conversion of the row moves by 7.9 ns, which moves counting_cycles by 2 of 1436 and
avg_uw by about 0.06 uW against a tenth of its margin to 150 uW (5.3 uW). No block's power moves by
more than 0.004 uW. The whole bench at the taken setting printed avg_uw 97.47 uW (97.41 before),
logic_uw 54.22 uW (54.16), analog_uw 43.25 uW (43.25) and counting_cycles 1438 (1436).

Conversions
-----------

The convert decks co-simulate the logic at a 1.5 ns (convert_rows, convert_full) or 1.9 ns
(convert_over) maximum step, which sets most of their time steps, so reltol gains less:

==============================  ======  =========================  ======  ===========================
bench, corner, setting          CPU     figures                    CPU     figures at 1e-3
                                1e-4    at 1e-4                    1e-3
==============================  ======  =========================  ======  ===========================
convert_rows, typical           234 s   codes 88, 592, 975,        213 s   codes 88, 592, 975,
                                        worst_error_pct 2.257              worst_error_pct 2.265
convert_full, typical           86 s    code 974, error_pct 2.183  77 s    code 974, error_pct 2.171
convert_full, slow_cold         70 s    code 932, error_pct 1.883  63 s    code 931, error_pct 1.743
convert_full, fast_hot          74 s    code 1003, 1.459           68 s    code 1003, 1.461
convert_over, slow_cold (3)     251 s   1023 at 0, 3 and 20 nA     244 s   1023 at 0, 3 and 20 nA
convert_over, typical (3)       202 s   1023 at each               179 s   1023 at each
convert_over, fast_hot (3)      214 s   1023 at each               192 s   1023 at each
==============================  ======  =========================  ======  ===========================

At 3e-4 convert_rows gave 2.261 and convert_full 2.185 at typical. The largest move, 0.14 % FS of
error_pct at slow_cold, is under a tenth of its margin to 5 % FS (0.31). convert_over must code
exactly 1023, and does at every corner and photocurrent, with the ideal code of the overexposed row
moved by at most 3.2 codes.

Column line
-----------

At fast_hot, where settle_mv is closest to its 0.39 mV limit (0.2186 mV, a tenth of the margin
0.017 mV). At reltol=1e-3 settle_mv moved by 0.0015 mV (38.8 s against 46.7 s), and at 1e-3 with KLU
it did not move (31.0 s), but the held gates' kicks moved by up to 0.7 mV (cascode_open_mv 5.70 to
6.41 mV). KLU alone moved no printed figure and took 38.7 s, but 63.8 s against 61.2 s when both
ran side by side, so the deck keeps the default solver and reltol=1e-4.

Start-up
--------

At slow_cold, where the discharge replica settles closest to the deck's 200 us bound (196.06 us, a
tenth of the margin 0.39 us). The transient's 20 ns maximum step set every time point, so reltol
changed nothing (at typical 1e-3 gave the same figures in 52 s against 53 s). KLU took 46 s, and
KLU with a 100 ns step 12.6 s, with settle_dis_us 196.064 (before 196.064) and the other settling
times within 0.003 us. full_scale_settled_us, which must only fall within the 400 us run, moved
from 320.76 to 320.94 us. At each corner of both configurations the taken setting gives:

============  =============  =================  ====================  ===========  ===========
corner        configuration  settle_dis_us      largest move of the   full scale   CPU
                             (before)           other 1 % times       settled      (before)
============  =============  =================  ====================  ===========  ===========
slow_cold     fatramp        196.064 (196.064)  0.002 us              320.94 us    19 s (53 s)
slow_cold     core           196.064 (196.064)  0.002 us              320.94 us    18 s (51 s)
typical       fatramp, core  188.699 (188.699)  0.001 us              310.22 us    16 s (53 s)
fast_hot      fatramp, core  184.279 (184.280)  0.002 us              306.21 us    15 s (53 s)
============  =============  =================  ====================  ===========  ===========

The core configuration runs the same deck on the extracted core and gave the same figures.

Benches left as they were
-------------------------

========================  ========================================================================
bench                     reason
========================  ========================================================================
column_line (fast_hot)    see Column line
powerdown (fast_hot)      stops with "timestep too small" at reltol=1e-3 (node IREF); runs with KLU
pixel_transfer            1e-3 gives the same slope_min (its DC sweep sets reltol=1e-6 itself) in
                          9 s against 10 s
stability                 AC analyses, the same figures at 1e-3 in 4 s
noise                     ``.noise`` needs the default solver; the same figures at 1e-3, 13 s
                          against 15 s
========================  ========================================================================

CPU time of a run
-----------------

ngspice's ``rusage`` reports elapsed time in this build, not CPU time: a run that shared its core
with another process read 14.5 s there against 8.1 s of user time. Every deck therefore ends its control section with ``shell python3 $ROOT/scripts/bench_cpu.py``,
which reads the user and system time of the calling ngspice process from ``/proc`` and writes one
line into the run's log (``ngspice cpu time 136.20 s``). ``python3 scripts/bench_cpu.py FOLDER``
sums those lines over a run's folders by bench and by where they ran (the rows, or a fault), and
refuses a missing folder or a garbled record. ``make signoff`` prints the table for each
configuration, and ``scripts/results_table.py`` writes it into the README beside the results table
of the same run. A run that stopped before its last line counts as unrecorded. The table holds
ngspice only. Icarus inside a co-simulation is included, while the flow, logic, DRC, LVS and
extraction are not.

Whole run
---------

The sums in the table of settings take each bench's runs in this study at reltol=1e-4 and at the
setting taken, times the runs of a CI run. Where a bench was run at one corner only (column_line,
powerdown, noise, pixel_transfer, stability) that corner stands for all three. Matching is scaled
from its 20-sample runs side by side, and start-up from the runs at each corner of both
configurations with the taken setting. The ngspice time of a run falls from about 110 to about 79
CPU-minutes.

The CI run of commit 25d7e5b took 159.7 CPU-minutes. Its other 49 minutes or so are the logic and
flow benches, signoff's DRC, LVS and extraction, the tests, and the heavier load of a whole run, in
which signoff and the command benches run about 16 simulations at once on 8 cores. If that rest
stays as it is, the next whole run will take about 128 CPU-minutes. If it is mostly load that grows
with the ngspice time, it will take about 115. Either is under the 140 CPU-minutes of the
architecture, with 12 to 25 CPU-minutes to spare. The largest remaining items are the three logic
decks of the power bench (16.5 CPU-minutes, which no looser setting shortens), the wake runs after
50 us of power-down (each spends about 12 s in the power-down itself, which is the same for all five
delays of that case and could start from a stored state), and the counting and window decks of the
power bench, which run 136 ns past their last measured cycle (about 1 CPU-minute).

CPU times on this machine, which other simulations shared, varied by about 10 % between repeats of
the same run, and by up to 40 % when the machine was loaded more heavily. Every saving above is
therefore taken from runs made at about the same time, and the largest ones were repeated side by
side.

The whole CI run of commit 3bf6e11, with these settings and the circuit changes that followed the
study (cascoded amplifier, stop latch), took 121.0 CPU-minutes on an idle machine, of which the
ngspice runs recorded 113.1. Every figure of that run holds its row, and the linearity INL, the
model agreement and the matching sigmas are the rows the study watched most closely: 0.088 LSB,
0.324 LSB and 0.345 LSB with 0.0037.
