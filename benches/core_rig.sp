* core with its sampling switch, driven as in a row, for the linearity and matching decks
* the deck sets vin (reset minus signal at the column), vrst (reset level) and t0
.include $ROOT/cells/core.spice
.include $ROOT/cells/sample_switch.spice
.include $ROOT/cells/level_shifter.spice
.include $ROOT/cells/column_sink.spice
.include $ROOT/benches/row_timing.inc
.include $ROOT/benches/row_controls.inc

* supplies and reference
vdd VDD 0 {vdd}
vddh VDDH 0 {vddh}
iref VDD IREF {73n*iref_scale}

* column: settles from VSS to the signal level, then the pixel reset lifts it by vin
* 13 kohm is the follower's output resistance at its weakest corner
vcol COLS 0 PWL(0 0 {t0} 0 {t0+edge} {vrst-vin} {at(pixel_reset_start+5)} {vrst-vin} {at(pixel_reset_start+25)} {vrst})
rcol COLS COL 13k
ccol COL 0 1p

* column sink on ICOL, enabled with the row
xlsen EN ENH ENHB VDD VDDH 0 level_shifter
xsink COL ICOL ENH ENHB SAMHB VDDH 0 column_sink

* sampling switch from its level shifter
xls SAM SAMH SAMHB VDD VDDH 0 level_shifter
xsw COL CSB SAMH SAMHB VDDH 0 sample_switch

xdut CSB IREF ICOL EN AZ OFS DIS CLR CMP VDD 0 core
ccmp CMP 0 5f
