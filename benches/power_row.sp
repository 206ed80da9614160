power_row: one 8 us row of the column, full-well input, controls from the phase table

.option method=gear
* reltol=1e-3 here wins over the 1e-4 of signoff's header (doc/notes/solver_tolerance.rst)
.option klu reltol=1e-3

.param t0=20n
.include $ROOT/benches/row_timing.inc
.include $ROOT/benches/row_controls.inc

* supplies and reference
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
iref vdd iref {73n*iref_scale}

* pixel row select and reset through 1 kohm
vsel sels 0 pwl(0 0 {at(0)} 0 {at(0)+edge} {vdd} {at(row_end)} {vdd} {at(row_end)+edge} 0)
vrst rsts 0 pwl(0 0 {at(pixel_reset_start)} 0 {at(pixel_reset_start)+edge} {vdd} {at(pixel_reset_end)} {vdd} {at(pixel_reset_end)+edge} 0)
rsel sels sel_in 1k
rrst rsts rst_in 1k

* one pixel row on the column line, integrated to full well
xlssel sel_in sel sel_b vdd vddh 0 level_shifter
xlsrst rst_in rst_h rstb vdd vddh 0 level_shifter
cpd pd 0 10f
xpix col rstb sel pd vddh 0 pixel
ccol col 0 1p
.ic v(pd)={vddh-0.82}

xcol col iref en sam az ofs dis clr cmp vdd vddh 0 column
* X and CSB float in power-down; they start where a previous row left them, so that the operating
* point converges and keeps the photodiode level
.ic v(xcol.xcore.x)=0.6 v(xcol.csb)=0.7
ccmp cmp 0 5f

.control
set num_threads=1
save v(dis) v(cmp) v(vdd) i(vdd) i(vddh)
tran 2n 8.02u
let vhalf = v(vdd)[0]/2
meas tran analog_vdd avg i(vdd) from=20n to=8.02u
meas tran analog_vddh avg i(vddh) from=20n to=8.02u
meas tran tdis1 when v(dis)=$&vhalf rise=1
meas tran tdis2 when v(dis)=$&vhalf rise=2
let after1 = tdis1 + 10n
let after2 = tdis2 + 10n
meas tran signal_s trig v(dis) val=$&vhalf rise=1 targ v(cmp) val=$&vhalf rise=1 td=$&after1
meas tran reset_s trig v(dis) val=$&vhalf rise=2 targ v(cmp) val=$&vhalf rise=1 td=$&after2
print analog_vdd analog_vddh signal_s reset_s > power_row.txt
shell python3 $ROOT/scripts/bench_cpu.py
.endc
.end
