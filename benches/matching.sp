* column offset and full-scale span, dark and full-scale conversions
.include $ROOT/cells/core.spice
.include $ROOT/cells/sample_switch.spice
.include $ROOT/cells/level_shifter.spice
.option method=gear

* MOS, resistor and MIM mismatch: signoff loads the corner's mismatch sections for each sample
* and drops these lines, which only mark the deck as statistical.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs_mismatch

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
vclr CLRS 0 PWL(0 0 {t0} 0 {t0+edge} {vdd} {t0+50*cyc} {vdd} {t0+50*cyc+edge} 0 {t0+132*cyc} 0 {t0+132*cyc+edge} {vdd} {t0+190*cyc} {vdd} {t0+190*cyc+edge} 0 {t0+1510*cyc} 0 {t0+1510*cyc+edge} {vdd} {t0+1525*cyc} {vdd} {t0+1525*cyc+edge} 0)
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
save v(dis) v(cmp) v(vdd)
let levels = vector(2) * 0.8
let tout = vector(2) * 0 - 1
let k = 0
while k < 2
  let level = levels[k]
  alterparam vin = $&level
  reset
  tran 1n 7.8u
  let vhalf = v(vdd)[0] / 2
  meas tran tsig trig v(dis) val=$&vhalf rise=1 targ v(cmp) val=$&vhalf rise=1 td=1.03u
  meas tran trst trig v(dis) val=$&vhalf rise=2 targ v(cmp) val=$&vhalf rise=1 td=6.57u
  let tout[k] = tsig - trst
  echo level $&level V: signal $&tsig s, reset $&trst s
  let k = k + 1
end
let offset = tout[0] / 4n
let span = (tout[1] - tout[0]) / 4n
echo offset_lsb = $&offset
echo fs_span_lsb = $&span
.endc
.end
