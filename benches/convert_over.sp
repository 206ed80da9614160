convert_over: one overexposed row through one column, logic co-simulated, light during the row

.include column_rig.sp
* reltol=1e-3 here wins over the 1e-4 of signoff's header (doc/notes/solver_tolerance.rst)
.option klu reltol=1e-3

* photodiodes: 10 fF with the exposure already integrated
* the first row is overexposed, with PD discharged to 0.2 V, and lit by iph all through the row
* the rows that are not read stay dark
.param iph=0
cpd0 pd0 0 10f
cpd1 pd1 0 10f
cpd2 pd2 0 10f
iph0 pd0 0 {iph}
.ic v(pd0)=0.2 v(pd1)={vddh+0.09} v(pd2)={vddh+0.09}
* The follower sources float while the rows are not selected. Without a guess near their
* level the operating point fails at slow_cold, and ngspice's transient one ignores these levels.
.nodeset v(xpix0.m)=0 v(xpix1.m)={vddh-0.6} v(xpix2.m)={vddh-0.6}

.control
set num_threads=1
option method=gear
save v(en) v(valid) v(xcol.csb) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
* A 1.9 ns step still lands inside every 2 ns clock phase, and a row far above full scale needs
* no finer edge time. At slow_cold the 20 nA row coded the same (161) with 1.5 and 1.9 ns.
tran 1.9n 7.62u
linearize v(en) v(valid) v(xcol.csb) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
wrdata convert_over.txt v(en) v(valid) v(xcol.csb) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
echo "rows = 1"
shell python3 $ROOT/scripts/bench_cpu.py
.endc
.end
