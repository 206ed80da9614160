* row controls from the phase table, 1.2 V logic through 1 kohm with 150 ps edges
* the deck sets t0, the start of the row
.param edge=0.15n
.func at(c) {t0 + c*cycle}

* SAM and AZ stay asserted through power-down, as the sequencer drives them
ven ENS 0 PWL(0 0 {at(0)} 0 {at(0)+edge} {vdd} {at(row_end)} {vdd} {at(row_end)+edge} 0)
vsam SAMS 0 PWL(0 {vdd} {at(column_hold)} {vdd} {at(column_hold)+edge} 0 {at(row_end)} 0 {at(row_end)+edge} {vdd})
vaz AZS 0 PWL(0 {vdd} {at(sample_signal)} {vdd} {at(sample_signal)+edge} 0
+ {at(signal_window_end)} 0 {at(signal_window_end)+edge} {vdd} {at(sample_reset)} {vdd} {at(sample_reset)+edge} 0
+ {at(row_end)} 0 {at(row_end)+edge} {vdd})
vclr CLRS 0 PWL(0 0 {at(0)} 0 {at(0)+edge} {vdd} {at(clear_wake_end)} {vdd} {at(clear_wake_end)+edge} 0
+ {at(clear_pixel_start)} 0 {at(clear_pixel_start)+edge} {vdd} {at(clear_pixel_end)} {vdd} {at(clear_pixel_end)+edge} 0
+ {at(clear_reset_start)} 0 {at(clear_reset_start)+edge} {vdd} {at(clear_reset_end)} {vdd} {at(clear_reset_end)+edge} 0)
vofs OFSS 0 PWL(0 0 {at(offset_signal)} 0 {at(offset_signal)+edge} {vdd} {at(signal_window_end)} {vdd} {at(signal_window_end)+edge} 0
+ {at(offset_reset)} 0 {at(offset_reset)+edge} {vdd} {at(row_end)} {vdd} {at(row_end)+edge} 0)
vdis DISS 0 PWL(0 0 {at(signal_window_start)} 0 {at(signal_window_start)+edge} {vdd} {at(signal_window_end)} {vdd} {at(signal_window_end)+edge} 0
+ {at(reset_window_start)} 0 {at(reset_window_start)+edge} {vdd} {at(reset_window_end)} {vdd} {at(reset_window_end)+edge} 0)
ren ENS EN 1k
rsam SAMS SAM 1k
raz AZS AZ 1k
rclr CLRS CLR 1k
rofs OFSS OFS 1k
rdis DISS DIS 1k
