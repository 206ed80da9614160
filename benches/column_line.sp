* column line settling, three pixels on one line

.option method=gear

* supplies
vdd VDD 0 {vdd}
vddh VDDH 0 {vddh}

* row control, 1.2 V logic through 1 kohm with 150 ps edges
.param tr=150p
.param row1=1.5u row2=5.0u
venable enable_src 0 pwl(0 0 {row1} 0 {row1+tr} {vdd} {row1+3u} {vdd} {row1+3u+tr} 0
+ {row2} 0 {row2+tr} {vdd} {row2+3u} {vdd} {row2+3u+tr} 0)
vsel1 sel1_src 0 pwl(0 0 {row1} 0 {row1+tr} {vdd} {row1+3u} {vdd} {row1+3u+tr} 0)
vsel2 sel2_src 0 pwl(0 0 {row2} 0 {row2+tr} {vdd} {row2+3u} {vdd} {row2+3u+tr} 0)
vrst1 rst1_src 0 pwl(0 {vdd} 300n {vdd} {300n+tr} 0 {row1+2.04u} 0 {row1+2.04u+tr} {vdd} {row1+2.24u} {vdd} {row1+2.24u+tr} 0)
vrst2 rst2_src 0 pwl(0 {vdd} 300n {vdd} {300n+tr} 0 {row2+2.04u} 0 {row2+2.04u+tr} {vdd} {row2+2.24u} {vdd} {row2+2.24u+tr} 0)
vrst3 rst3_src 0 pwl(0 {vdd} 300n {vdd} {300n+tr} 0)
renable enable_src enable 1k
rsel1 sel1_src sel1_in 1k
rsel2 sel2_src sel2_in 1k
rrst1 rst1_src rst1_in 1k
rrst2 rst2_src rst2_in 1k
rrst3 rst3_src rst3_in 1k

* level shifters: column enable and row drivers
xlsen enable ENH ENHB VDD VDDH 0 level_shifter
xlssel1 sel1_in SEL1 sel1_out_b VDD VDDH 0 level_shifter
xlssel2 sel2_in SEL2 sel2_out_b VDD VDDH 0 level_shifter
xlsrst1 rst1_in rst1_out RSTB1 VDD VDDH 0 level_shifter
xlsrst2 rst2_in rst2_out RSTB2 VDD VDDH 0 level_shifter
xlsrst3 rst3_in rst3_out RSTB3 VDD VDDH 0 level_shifter

* photodiodes: 5 fF each, charge integrated before the rows
cpd1 PD1 0 5f
cpd2 PD2 0 5f
cpd3 PD3 0 5f
iph1 PD1 0 pwl(0 0 400n 0 {400n+tr} 3.95n 1.4u 3.95n {1.4u+tr} 0)
iph2 PD2 0 pwl(0 0 400n 0 {400n+tr} 6.2n 1.4u 6.2n {1.4u+tr} 0)

* pixels, row 3 stays dark and unselected
xpx1 COL RSTB1 SEL1 PD1 VDDH 0 pixel
xpx2 COL RSTB2 SEL2 PD2 VDDH 0 pixel
xpx3 COL RSTB3 0 PD3 VDDH 0 pixel

* line
cline COL 0 1p
xsink COL ICOL ENH ENHB VDDH 0 column_sink

* core side: switch, Cs to the held summing node, lv mirror standing in for the core's ICOL sink
xsw COL CSB ENH ENHB VDDH 0 sample_switch
xcs X CSB cap_cmim w=31.6u l=31.6u
vx X 0 0.6
cwcsb CSB 0 30f
iref VDD nref {0.75u*iref_scale}
xmref nref nref 0 0 sg13_lv_nmos w=1.2u l=2u
xmcol ICOL nref 0 0 sg13_lv_nmos w=1.2u l=2u

.control
save v(COL) v(CSB) v(ICOL)
tran 1n 8.1u 0 2n

* each row: signal sample at 500 ns, then a straight line through 1.0 and 2.0 us
* the line takes out the pixel's own leakage drift, so that only the settling is left
meas tran col1_s find v(COL) at=2.0u
meas tran col1_a find v(COL) at=2.5u
meas tran col1_b find v(COL) at=3.5u
meas tran csb1_s find v(CSB) at=2.0u
meas tran csb1_a find v(CSB) at=2.5u
meas tran csb1_b find v(CSB) at=3.5u
meas tran col1_r find v(COL) at=4.4u
meas tran col2_s find v(COL) at=5.5u
meas tran col2_a find v(COL) at=6.0u
meas tran col2_b find v(COL) at=7.0u
meas tran csb2_s find v(CSB) at=5.5u
meas tran csb2_a find v(CSB) at=6.0u
meas tran csb2_b find v(CSB) at=7.0u
meas tran col2_r find v(COL) at=7.9u
meas tran col_hold max v(COL) from=4.6u to=5.0u
meas tran icol_max max v(ICOL) from=1.0u to=8.1u

let col1_line = col1_b - 1.5*(col1_b - col1_a)
let csb1_line = csb1_b - 1.5*(csb1_b - csb1_a)
let col2_line = col2_b - 1.5*(col2_b - col2_a)
let csb2_line = csb2_b - 1.5*(csb2_b - csb2_a)
let settle_mid_mv = 1000*max(abs(col1_s - col1_line), abs(csb1_s - csb1_line))
let settle_full_mv = 1000*max(abs(col2_s - col2_line), abs(csb2_s - csb2_line))
let settle_mv = max(settle_mid_mv, settle_full_mv)
let drift_mv_per_us = 1000*max(abs(col1_b - col1_a), abs(col2_b - col2_a))
let step_mid_v = col1_r - col1_b
let step_full_v = col2_r - col2_b
let signal_mid_v = col1_b
let signal_full_v = col2_b
let hold_v = col_hold
let icol_max_v = icol_max
print settle_mid_mv settle_full_mv settle_mv drift_mv_per_us step_mid_v step_full_v signal_mid_v signal_full_v hold_v icol_max_v
.endc
.end
