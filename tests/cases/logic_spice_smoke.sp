* logic spice smoke test: synthesized column logic and sequencer on the kit's cells, 20 cycles

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/synth/fatramp_column_count.spice
.include $ROOT/build/synth/fatramp_column_hold.spice
.include $ROOT/build/synth/fatramp_sequencer.spice

.param vdd=1.2 t0=2n tclk=4n lag=0.3n edge=100p
.func at(cycle) {t0 + cycle*tclk + lag}

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {t0} {edge} {edge} {tclk/2 - edge} {tclk})
vrst rst_n 0 pwl(0 0 3n 0 {3n + edge} {vdd})
vhigh high 0 {vdd}

* column: pedestal 5, load in cycle 3, count up in cycles 4 to 13, latch in cycle 16
vload load 0 pwl(0 0 {at(3)} 0 {at(3) + edge} {vdd} {at(4)} {vdd} {at(4) + edge} 0)
vup up 0 pwl(0 0 {at(4)} 0 {at(4) + edge} {vdd} {at(14)} {vdd} {at(14) + edge} 0)
vlatch latch 0 pwl(0 0 {at(16)} 0 {at(16) + edge} {vdd} {at(17)} {vdd} {at(17) + edge} 0)
vcmp cmp 0 pwl(0 0 {t0 + 10.5*tclk} 0 {t0 + 10.5*tclk + edge} {vdd})

xcount clk rst_n cmp 0 0 0 high 0 high load up 0 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 vdd 0 fatramp_column_count
xhold clk rst_n high load latch c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid vdd 0 fatramp_column_hold

* sequencer: start in cycle 2; its column clock runs from the edge after EN rises
vstart start 0 pwl(0 0 {at(2)} 0 {at(2) + edge} {vdd} {at(3)} {vdd} {at(3) + edge} 0)
xsequencer clk rst_n start en sam az ofs dis clr px_sel px_rst
+ seq_load seq_up seq_down seq_latch col_clk vdd 0 fatramp_sequencer

.control
set num_threads=1
* KLU and a 50 ps step take a quarter of the time of the default solver at 10 ps
option klu
tran 50p 80n
* the count samples cmp at the edges of cycles 5 to 10 (six counts), plus the pedestal
let bits = (v(d9) gt 0.6)*512 + (v(d8) gt 0.6)*256 + (v(d7) gt 0.6)*128 + (v(d6) gt 0.6)*64
let bits = bits + (v(d5) gt 0.6)*32 + (v(d4) gt 0.6)*16 + (v(d3) gt 0.6)*8 + (v(d2) gt 0.6)*4
let bits = bits + (v(d1) gt 0.6)*2 + (v(d0) gt 0.6)
meas tran code find bits at=79n
meas tran valid_end find v(valid) at=79n
meas tran code_before find bits at=67n
meas tran en_rise when v(en)=0.6 rise=1
meas tran load_max max v(seq_load)
meas tran az_end find v(az) at=79n
meas tran col_clk_before max v(col_clk) from=0 to=15n
meas tran col_clk_after max v(col_clk) from=18n to=22n
meas tran idd avg i(vdd) from=0 to=80n
let en_cycle = (en_rise - 2n) / 4n
print code code_before valid_end en_cycle load_max az_end col_clk_before col_clk_after idd
let ok = (code eq 11) * (code_before eq 0) * (valid_end gt 1.1) * (floor(en_cycle) eq 3) * (load_max lt 0.6) * (az_end gt 1.1) * (col_clk_before lt 0.6) * (col_clk_after gt 1.1)
if ok > 0.5
  echo "smoke_ok = 1"
else
  echo "smoke_ok = 0"
end
.endc
.end
