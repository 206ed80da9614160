power_row: one 8 us row of the column, full-well input, controls from the phase table

.option method=gear

.param cyc=4n tr=150p t0=20n
.func at(cycle) {t0 + cycle*cyc}

* supplies and reference
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
iref vdd iref {73n*iref_scale}

* row control from the phase table, through 1 kohm
ven ens 0 pwl(0 0 {at(0)} 0 {at(0)+tr} {vdd} {at(1875)} {vdd} {at(1875)+tr} 0)
vsam sams 0 pwl(0 0 {at(0)} 0 {at(0)+tr} {vdd} {at(1875)} {vdd} {at(1875)+tr} 0)
vaz azs 0 pwl(0 0 {at(0)} 0 {at(0)+tr} {vdd} {at(125)} {vdd} {at(125)+tr} 0
+ {at(1510)} 0 {at(1510)+tr} {vdd} {at(1570)} {vdd} {at(1570)+tr} 0)
vclr clrs 0 pwl(0 0 {at(0)} 0 {at(0)+tr} {vdd} {at(25)} {vdd} {at(25)+tr} 0 {at(132)} 0 {at(132)+tr} {vdd}
+ {at(190)} {vdd} {at(190)+tr} 0 {at(1510)} 0 {at(1510)+tr} {vdd} {at(1535)} {vdd} {at(1535)+tr} 0)
vofs ofss 0 pwl(0 0 {at(130)} 0 {at(130)+tr} {vdd} {at(1510)} {vdd} {at(1510)+tr} 0
+ {at(1575)} 0 {at(1575)+tr} {vdd} {at(1875)} {vdd} {at(1875)+tr} 0)
vdis diss 0 pwl(0 0 {at(230)} 0 {at(230)+tr} {vdd} {at(1510)} {vdd} {at(1510)+tr} 0
+ {at(1615)} 0 {at(1615)+tr} {vdd} {at(1871)} {vdd} {at(1871)+tr} 0)
vsel sels 0 pwl(0 0 {at(0)} 0 {at(0)+tr} {vdd} {at(1875)} {vdd} {at(1875)+tr} 0)
vrst rsts 0 pwl(0 0 {at(135)} 0 {at(135)+tr} {vdd} {at(185)} {vdd} {at(185)+tr} 0)
ren ens en 1k
rsam sams sam 1k
raz azs az 1k
rclr clrs clr 1k
rofs ofss ofs 1k
rdis diss dis 1k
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

tran 2n 8.02u
let vhalf = v(vdd)[0]/2
meas tran analog_vdd avg i(vdd) from=20n to=8.02u
meas tran analog_vddh avg i(vddh) from=20n to=8.02u
meas tran signal_s trig v(dis) val=$&vhalf rise=1 targ v(cmp) val=$&vhalf rise=1 td=940n
meas tran reset_s trig v(dis) val=$&vhalf rise=2 targ v(cmp) val=$&vhalf rise=1 td=6.48u
print analog_vdd analog_vddh signal_s reset_s > power_row.txt
.endc
.end
