* discharge current through a row for the column model, with X and Y of the run's core held at the auto-zero level
* The wake at cycle 0 moves the sink's bias for microseconds, so the current is averaged over the signal window.
.include $ROOT/benches/row_timing.inc
.param t0=100n edge=0.15n vrst=1.9
.func at(c) {t0 + c*cycle}
.option method=gear

vdd VDD 0 {vdd}
vddh VDDH 0 {vddh}
iref VDD IREF {73n*iref_scale}
vcol COL 0 {vrst}
xlsen EN ENH ENHB VDD VDDH 0 level_shifter
xsink COL ICOL ENH ENHB VDDH 0 column_sink
xdut COL IREF ICOL EN 0 0 VDD 0 CMP VDD 0 core
vx xdut.x 0 {vaz}
vy xdut.y 0 {vaz}
ven ENS 0 PWL(0 0 {at(0)} 0 {at(0)+edge} {vdd} {at(row_end)} {vdd} {at(row_end)+edge} 0)
ren ENS EN 1k

.control
set num_threads=1
save i(vx)
tran 4n 6.2u
let window = 1
meas tran window avg i(vx) from=1020n to=6140n
let idis = -window
echo sink_idis $&idis
.endc
.end
