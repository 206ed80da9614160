convert_rows: dark, mid and full-well rows read in order through one column, logic co-simulated

.include column_rig.sp

* photodiodes: 10 fF with the exposure already integrated
* dark keeps 10 mV of dark signal, mid and full well drop about 0.47 and 0.82 V at PD
cpd0 pd0 0 10f
cpd1 pd1 0 10f
cpd2 pd2 0 10f
.ic v(pd0)={vddh-0.01} v(pd1)={vddh-0.47} v(pd2)={vddh-0.82}

.control
set num_threads=1
option method=gear
tran 1n 24.2u
linearize v(en) v(valid) v(xcol.csb) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
wrdata convert_rows.txt v(en) v(valid) v(xcol.csb) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
echo "rows = 3"
.endc
.end
