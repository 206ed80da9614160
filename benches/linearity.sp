* linearity of the time output, 17 levels of signal and reset conversions
.include $ROOT/cells/core.spice
.include $ROOT/cells/sample_switch.spice
.include $ROOT/cells/level_shifter.spice
.option method=gear

.param vin=0.4 vrst=1.9 t0=100n cyc=4n edge=0.15n

* supplies and reference
vdd VDD 0 {vdd}
vddh VDDH 0 {vddh}
iref VDD IREF {73n*iref_scale}
vicol ICOL 0 0.8

* column: follower settles from VSS to the signal level, then the pixel reset lifts it by vin
vcol COLS 0 PWL(0 0 {t0} 0 {t0+edge} {vrst-vin} {t0+140*cyc} {vrst-vin} {t0+160*cyc} {vrst})
rcol COLS COL 2k
ccol COL 0 1p

* row timing, 250 MHz cycles
* SAM and AZ are high for the first 20 ns only so that the operating point has no floating node
ven ENS 0 PWL(0 0 {t0} 0 {t0+edge} {vdd} {t0+1875*cyc} {vdd} {t0+1875*cyc+edge} 0)
vsam SAMS 0 PWL(0 {vdd} 20n {vdd} {20n+edge} 0 {t0} 0 {t0+edge} {vdd} {t0+1875*cyc} {vdd} {t0+1875*cyc+edge} 0)
vaz AZS 0 PWL(0 {vdd} 20n {vdd} {20n+edge} 0 {t0} 0 {t0+edge} {vdd} {t0+125*cyc} {vdd} {t0+125*cyc+edge} 0 {t0+1510*cyc} 0 {t0+1510*cyc+edge} {vdd} {t0+1570*cyc} {vdd} {t0+1570*cyc+edge} 0)
vclr CLRS 0 PWL(0 0 {t0} 0 {t0+edge} {vdd} {t0+25*cyc} {vdd} {t0+25*cyc+edge} 0 {t0+132*cyc} 0 {t0+132*cyc+edge} {vdd} {t0+190*cyc} {vdd} {t0+190*cyc+edge} 0 {t0+1510*cyc} 0 {t0+1510*cyc+edge} {vdd} {t0+1535*cyc} {vdd} {t0+1535*cyc+edge} 0)
vofs OFSS 0 PWL(0 0 {t0+130*cyc} 0 {t0+130*cyc+edge} {vdd} {t0+1510*cyc} {vdd} {t0+1510*cyc+edge} 0 {t0+1575*cyc} 0 {t0+1575*cyc+edge} {vdd} {t0+1875*cyc} {vdd} {t0+1875*cyc+edge} 0)
vdis DISS 0 PWL(0 0 {t0+230*cyc} 0 {t0+230*cyc+edge} {vdd} {t0+1510*cyc} {vdd} {t0+1510*cyc+edge} 0 {t0+1615*cyc} 0 {t0+1615*cyc+edge} {vdd} {t0+1871*cyc} {vdd} {t0+1871*cyc+edge} 0)
ren ENS EN 1k
rsam SAMS SAM 1k
raz AZS AZ 1k
rclr CLRS CLR 1k
rofs OFSS OFS 1k
rdis DISS DIS 1k

* sampling switch from its level shifter
xls SAM SAMH SAMHB VDD VDDH 0 level_shifter
xsw COL CSB SAMH SAMHB VDDH 0 sample_switch

xdut CSB IREF ICOL EN AZ OFS DIS CLR CMP VDD 0 core
ccmp CMP 0 5f

.control
set num_threads=1
save v(dis) v(cmp) v(vdd) v(xdut.x) v(xdut.y)
let delay_worst = 0
let levels = vector(17) * 0.05
let tout = vector(17) * 0
let crossed = vector(17) * 0
let k = 0
while k < 17
  let level = levels[k]
  alterparam vin = $&level
  reset
  tran 1n 7.8u
  let vhalf = v(vdd)[0] / 2
  let tsig = -1
  let trst = -1
  meas tran tsig trig v(dis) val=$&vhalf rise=1 targ v(cmp) val=$&vhalf rise=1 td=1.03u
  meas tran trst trig v(dis) val=$&vhalf rise=2 targ v(cmp) val=$&vhalf rise=1 td=6.57u
  meas tran tcross when v(xdut.y)=v(xdut.x) rise=1 td=1.03u
  meas tran tdecide when v(cmp)=$&vhalf rise=1 td=1.03u
  let delay = tdecide - tcross
  if delay > delay_worst
    let delay_worst = delay
  end
  let tout[k] = tsig - trst
  if tsig > 0 & trst > 0
    let crossed[k] = 1
  end
  echo level $&level V: signal $&tsig s, reset $&trst s
  let k = k + 1
end
print levels tout crossed > linearity_times.txt
let delay_ns = delay_worst * 1e9
echo comparator_delay_ns = $&delay_ns
.endc
.end
