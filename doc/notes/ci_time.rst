Run time of the CI run
======================

The CI run builds the logic, runs the project's tests, and then runs ``signoff run`` on each
configuration. Within the column configuration signoff runs every bench at the corners and samples
of the rows that use it, side by side on the machine's cores, and plants the faults after the
rows. A command bench counts as one core in signoff's schedule, even where it starts several
ngspice runs of its own.

Runs of each bench
------------------

A bench runs only at the corners of the rows that use it, so the power bench runs once at typical
and the powerdown bench once at fast_hot. A row that a fault names (``fails = "spec:ROW"``) runs
again at every corner in a copy of the project.

============  ================================  =============================================
bench         runs in one CI run                ngspice runs side by side in each
============  ================================  =============================================
power         1 (typical)                       4: the analog row and three logic phases
powerdown     1 (fast_hot)                      1
wake          3 corners                         15, five at a time (``WAKE_PROCESSES``)
model         3 corners, and 3 under its fault  3 (``MODEL_PROCESSES``)
linearity     3 corners                         17, four at a time (``LINEARITY_PROCESSES``)
matching      20 samples at slow_cold           1
convert_rows  1 (typical)                       1
convert_full  3 corners                         1
convert_over  3 corners at 3 photocurrents      1
============  ================================  =============================================

Changes
-------

The logic decks of the power bench average each phase over 32 cycles in place of 100. "Run time of
the power bench" (section Measured cycles) gives the reason and the comparison with the 100-cycle
decks.

The wake bench is a command. Each of its 15 transients (three power-down cases, five delays) is
one ngspice run of the same deck, and five run side by side, the 50 us power-downs first. The
former single deck reset the circuit before each transient, so the runs are the same simulations.
At typical the split runs and the former deck gave the same table to every printed digit, and the
same figures.

The linearity bench is a command in the same way. Each of its 17 levels is one ngspice run of
the linearity deck, four side by side, and the command prints the worst comparator delay that the
former deck printed.

The convert_rows and convert_full decks run at a 1.5 ns maximum step with KLU, as found in
"Time step of the core conversions" (section Conversion decks). The power decks and the wake deck
save only the nodes that their measures read.

Measured run times
------------------

Each bench was run alone with ``signoff sim signoff/fatramp.toml BENCH --corner CORNER`` under
``/usr/bin/time``, on this machine while other work shared its cores, so a wall time is only a
guide. CPU is the user time of signoff and of every process that it started. The wake and
linearity runs after the change were made with two ngspice runs side by side
(``WAKE_PROCESSES=2``, ``LINEARITY_PROCESSES=2``).

============  =========  ==========  ===========  ==========  ===========
bench         corner     CPU before  wall before  CPU after   wall after
============  =========  ==========  ===========  ==========  ===========
power         typical    4049 s      2201 s       1867 s      945 s
wake          typical    576 s       659 s        559 s       301 s
wake          slow_cold                           730 s       402 s
wake          fast_hot                            514 s       266 s
linearity     typical    436 s       451 s        419 s       231 s
convert_full  typical    214 s       226 s        186 s       234 s
convert_rows  typical    614 s       650 s        562 s       657 s
============  =========  ==========  ===========  ==========  ===========

The wake bench before the change is the former single deck, rerun outside signoff on the same
netlists, and its times are those of ngspice alone, as are those of convert_rows before the change.
The split wake runs took 25 s to 34 s each after a 1 us power-down and 55 s to 66 s after a 50 us
power-down at typical, so five side by side finish in about 130 s. The split linearity runs took
about 25 s each, so four side by side finish in about 2 minutes. The former linearity deck and the
split runs gave the same table of time outputs, and the same INL (0.2153 LSB), gain and comparator
delay.

Whole run
---------

The CI run of the tree before these changes took 47.0 minutes on 8 cores and 215 CPU-minutes.
Summed over each bench's runs, the benches took these minutes, and the changes give the
estimates of CPU-minutes beside them, scaled by the runs above:

============  ======  ========
bench         before  estimate
============  ======  ========
power         63.8    29.4
model         35.3    35.3
convert_over  26.2    26.2
wake          26.2    26.2
linearity     21.5    21.5
matching      17.9    17.9
convert_full  9.9     8.6
convert_rows  8.7     8.0
the rest      13.3    13.3
total         222.8   186.4
============  ======  ========

Scaled to the 215 CPU-minutes of the whole run, that gives about 180 CPU-minutes, still above the
140 that the architecture allows. The counting deck of the power bench no longer sets the end of
the run, and the wake and linearity benches take about 2 minutes of wall time per corner in place
of about 9 and 7. On 8 cores the run should take about 30 minutes, set by its CPU time and by the
faults, which run after the rows. On 2 cores it would take about 95 minutes.

Left as they were
-----------------

The linearity, matching and model decks spend their time in the PSP devices of the extracted
core at a 4 ns step, which a coarser step shortens little ("Time step of the core conversions",
section Linearity). The model bench runs a second time at every corner under its fault, and
convert_over runs nine rows. These benches still take most of the CPU time.

"Solver tolerance of the benches" gives the solver settings chosen afterwards, and the CPU time of
each bench at them.

Whole run with the solver settings
----------------------------------

The whole ``.ci/run`` of commit 3bf6e11, on a fresh clone with an empty HOME and nothing else
running on the machine's 8 cores, took 20.4 minutes and 121.0 CPU-minutes by ``/usr/bin/time``
(7200 s of user and 59 s of system time), against 26.1 minutes and 159.7 CPU-minutes for commit
25d7e5b. Its ngspice runs took 113.1 CPU-minutes by their own records, and the README gives each
bench's share. The largest are the power bench (19.8), wake (18.1), convert_over (15.0) and the
model bench with its fault (21.9). On 2 cores the same CPU time needs about 61 minutes. An earlier
whole run of commit ac2d5dd, also on an idle machine, took 21.3 minutes and 124.8 CPU-minutes.
