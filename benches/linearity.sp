* linearity of the time output, signal and reset conversions at one level
.param vin=0.4 vrst=1.9 t0=100n
.include $ROOT/benches/core_rig.sp
.option method=gear
* reltol=1e-3 here wins over the 1e-4 of signoff's header (doc/notes/solver_tolerance.rst)
.option klu reltol=1e-3

.control
set num_threads=1
save v(dis) v(cmp) v(vdd) v(xdut.x) v(xdut.y)
tran 4n 7.8u
let vhalf = v(vdd)[0] / 2

* every measure starts from a failing value, so a missed one is never a stale figure
let tdis1 = -1
let tdis2 = -1
let tsig = -1
let trst = -1
let tcross = -1
let tdecide = -1
meas tran tdis1 when v(dis)=$&vhalf rise=1
meas tran tdis2 when v(dis)=$&vhalf rise=2
let after1 = tdis1 + 10n
let after2 = tdis2 + 10n
meas tran tsig trig v(dis) val=$&vhalf rise=1 targ v(cmp) val=$&vhalf rise=1 td=$&after1
meas tran trst trig v(dis) val=$&vhalf rise=2 targ v(cmp) val=$&vhalf rise=1 td=$&after2
meas tran tcross when v(xdut.y)=v(xdut.x) rise=1 td=$&after1
meas tran tdecide when v(cmp)=$&vhalf rise=1 td=$&after1
print tdis1 tdis2 tsig trst tcross tdecide > linearity_level.txt
shell python3 $ROOT/scripts/bench_cpu.py
.endc
.end
