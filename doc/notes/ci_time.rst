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
and the powerdown bench once at fast_hot. A row that names a fault (``fails = "spec:ROW"``) runs
again at every corner in a copy of the project.

============  ================================  =============================================
bench         runs in one CI run                ngspice runs side by side in each
============  ================================  =============================================
power         1 (typical)                       4: the analog row and three logic phases
powerdown     1 (fast_hot)                      1
wake          3 corners                         15, five at a time (``WAKE_PROCESSES``)
model         3 corners, and 3 under its fault  3 (``MODEL_PROCESSES``)
linearity     3 corners                         1, 17 levels one after another
matching      20 samples at slow_cold           1
convert_rows  1 (typical)                       1
convert_full  3 corners                         1
convert_over  3 corners at 3 photocurrents      1
============  ================================  =============================================

Changes
-------

The logic decks of the power bench average each phase over 32 cycles in place of 100. This is
described, with its comparison against the 100-cycle decks, in the note on the power bench's run
time (section Measured cycles).

The wake bench is a command. Each of its 15 transients (three power-down cases, five delays) is
one ngspice run of the same deck, and five run side by side, the 50 us power-downs first. The
runs converge exactly as the transients of the former single deck did, which reset the circuit
before each. At typical the split runs and the former deck gave the same table to every printed
digit, and the same figures.

The convert_rows and convert_full decks run at a 1.5 ns maximum step with KLU, as found in the
time step note (section Conversion decks). The power decks and the wake deck save only the nodes
that their measures read.

Measured run times
------------------

Each bench was run alone at typical with ``signoff sim signoff/fatramp.toml BENCH --corner
typical`` under ``/usr/bin/time``, on this machine while other work shared it. CPU is the user time
of signoff and every process it started.

==============  ==========  ==========  ==========  ==========
bench           CPU before  wall        CPU after   wall after
                            before
==============  ==========  ==========  ==========  ==========
power           4049 s      2201 s
wake            576 s       659 s       559 s       301 s
convert_full    214 s       226 s
convert_rows                            
==============  ==========  ==========  ==========  ==========

Whole run
---------
