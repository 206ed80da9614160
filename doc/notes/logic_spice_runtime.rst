Run time of the logic at transistor level
=========================================

The synthesized column logic has 133 cells and 1602 transistors, and the sequencer 153 cells and
1526 transistors. The smoke deck tests/cases/logic_spice_smoke.sp runs both for 20 cycles at
250 MHz (80 ns) on one thread.

.. list-table::
   :header-rows: 1

   * - solver
     - time step
     - time points
     - wall time
   * - SPARSE (default)
     - 10 ps
     - 8284
     - 16 min 45 s
   * - KLU
     - 50 ps
     - 1884
     - 4 min 42 s

Both runs gave the same code (11) and the same average supply current.

Cause
-----

Every clock edge switches the clock gates and the flip-flops' internal clock inverters, so the
step size stays near the edge time for most of each cycle, and every step evaluates about 3,100
PSP devices. At the default solver and a 10 ps step, a cycle costs about 50 s.

Fix
---

The smoke deck uses KLU and a 50 ps step, which comes to about 14 s a cycle for the two blocks.
The column alone has half of the devices. At an estimated 7 s a cycle, a power bench with 100
cycles of each of five row phases would run for about an hour, against the 21 minutes for 1,820
cycles assumed by F12. The power bench needs fewer cycles of each phase, or the logic's share from
a separate recorded run.

The figures above are of the column logic before it was split. The counting part and the output
part that replaced it are described in column_logic_power.rst. In the CI run of commit cb5c09c the
power bench's counting phase on them ran about 25 minutes on one core. The logic decks now run
44 cycles a phase and average the last 32, which ``power_bench_runtime.rst`` compares with the
former 112-cycle decks.

