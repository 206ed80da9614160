* discharge current through a row for the column model, on the run's core with X and Y held by sources
* X and Y step from their power-down level to the auto-zero level at the wake, and the column rises from
* VSS, as in a row, because these steps couple into the sink's filtered gate and move the current for
* the whole row.
.include $ROOT/benches/row_timing.inc
.param t0=100n vrst=1.9
.include $ROOT/benches/row_controls.inc
.option method=gear
* reltol=1e-3 here wins over the 1e-4 of signoff's header (doc/notes/solver_tolerance.rst)
.option klu reltol=1e-3

vdd VDD 0 {vdd}
vddh VDDH 0 {vddh}
iref VDD IREF {73n*iref_scale}
vcol COLS 0 PWL(0 0 {at(0)} 0 {at(0)+edge} {vrst})
rcol COLS COL 13k
ccol COL 0 1p
xlsen EN ENH ENHB VDD VDDH 0 level_shifter
xls SAM SAMH SAMHB VDD VDDH 0 level_shifter
xsink COL ICOL ENH ENHB SAMHB VDDH 0 column_sink
xdut COL IREF ICOL EN AZ OFS DIS CLR CMP VDD 0 core

* DIS is the row's, so that the stop latch starts cleared and the steering moves at the window
* start as in a row. Y is held 10 mV below X, as before a crossing, because the comparator at its
* threshold would set the latch and steer the current away from X.
vx xdut.x 0 PWL(0 {x_off} {at(0)} {x_off} {at(clear_wake_end)} {vaz})
vy xdut.y 0 PWL(0 {x_off-0.01} {at(0)} {x_off-0.01} {at(clear_wake_end)} {vaz-0.01})

.control
set num_threads=1
save i(vx)
tran 4n 6.2u
wrdata sink.txt i(vx)
shell python3 $ROOT/scripts/bench_cpu.py
.endc
.end
