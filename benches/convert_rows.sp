convert_rows: dark, mid and full-well rows read in order through one column, logic co-simulated

.include column_rig.sp
* reltol=1e-3 here wins over the 1e-4 of signoff's header (doc/notes/solver_tolerance.rst)
.option klu reltol=1e-3

* photodiodes: 10 fF with the exposure already integrated
* The pixel resets PD to about 0.1 V above VDDH (feedthrough of the reset device at typical).
* Dark keeps 10 mV of dark signal below that, mid and full well about 0.47 and 0.82 V.
cpd0 pd0 0 10f
cpd1 pd1 0 10f
cpd2 pd2 0 10f
.ic v(pd0)={vddh+0.09} v(pd1)={vddh-0.37} v(pd2)={vddh-0.72}
* The follower sources float while the rows are not selected. Without a guess near their
* level the operating point fails at slow_cold, and ngspice's transient one ignores these levels.
.nodeset v(xpix0.m)={vddh-0.6} v(xpix1.m)={vddh-1.0} v(xpix2.m)={vddh-1.3}

.control
set num_threads=1
option method=gear
save v(en) v(valid) v(xcol.csb) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
* a step longer than the 2 ns clock phase skips edges of the co-simulated logic
tran 1.5n 23.62u
linearize v(en) v(valid) v(xcol.csb) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
wrdata convert_rows.txt v(en) v(valid) v(xcol.csb) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
echo "rows = 3"
shell python3 $ROOT/scripts/bench_cpu.py
.endc
.end
