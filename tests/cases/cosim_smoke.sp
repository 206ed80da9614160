* cosim smoke test: sequencer and column logic in Icarus through d_cosim

.param t0=26n tclk=4n
.param tsig={t0 + 230*tclk + 500*tclk + 1.7n}
.param tlow={t0 + 1575*tclk + 1.3n}
.param trst={t0 + 1615*tclk + 130*tclk + 2.9n}

* clock, reset and a comparator that crosses after 500 and 130 cycles
vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p 1.9n {tclk})
rclk clk_source clk 200
cclk clk 0 5f
vrst rst_n 0 pwl(0 0 20n 0 20.2n {vdd})
vcmp cmp 0 pwl(0 0 {tsig} 0 {tsig + 200p} {vdd} {tlow} {vdd} {tlow + 200p} 0 {trst} 0 {trst + 200p} {vdd})

ain [clk rst_n cmp] [clk_d rst_n_d cmp_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

adut [clk_d rst_n_d cmp_d]
+ [en_d sam_d az_d ofs_d dis_d clr_d sel2_d sel1_d sel0_d rst2_d rst1_d rst0_d
+  d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d valid_d row1_d row0_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cosim_top.vvp"] delay=100p

aout [en_d sam_d az_d ofs_d dis_d clr_d sel2_d sel1_d sel0_d rst2_d rst1_d rst0_d
+  d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d valid_d row1_d row0_d]
+ [en sam az ofs dis clr sel2 sel1 sel0 rst2 rst1 rst0
+  d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid row1 row0] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=150p t_fall=150p

.control
set num_threads=1
tran 50p 7.6u
meas tran en_rise when v(en)=0.6 rise=1
meas tran az_fall when v(az)=0.6 fall=1
meas tran dis_rise when v(dis)=0.6 rise=1
meas tran dis_fall when v(dis)=0.6 fall=1
meas tran dis_rise2 when v(dis)=0.6 rise=2
meas tran dis_fall2 when v(dis)=0.6 fall=2
meas tran rst0_rise when v(rst0)=0.6 rise=1
meas tran valid_rise when v(valid)=0.6 rise=1
meas tran en_fall when v(en)=0.6 fall=1
let bits = (v(d9) gt 0.6)*512 + (v(d8) gt 0.6)*256 + (v(d7) gt 0.6)*128 + (v(d6) gt 0.6)*64
let bits = bits + (v(d5) gt 0.6)*32 + (v(d4) gt 0.6)*16 + (v(d3) gt 0.6)*8 + (v(d2) gt 0.6)*4
let bits = bits + (v(d1) gt 0.6)*2 + (v(d0) gt 0.6)
meas tran code find bits at=7.59u
meas tran sel0_high max v(sel0)
meas tran sel1_high max v(sel1)
let dis_cycle = (dis_rise - 26n) / 4n
let dis_end_cycle = (dis_fall - 26n) / 4n
let dis2_cycle = (dis_rise2 - 26n) / 4n
let dis2_end_cycle = (dis_fall2 - 26n) / 4n
let reset_cycle = (rst0_rise - 26n) / 4n
let latch_cycle = (valid_rise - 26n) / 4n
let en_end_cycle = (en_fall - 26n) / 4n
print code dis_cycle dis_end_cycle dis2_cycle dis2_end_cycle reset_cycle latch_cycle en_end_cycle
* edges come 100 ps (d_cosim) and 75 ps (half the bridge's edge) after the clock
let ok = (code eq 370) * (floor(dis_cycle) eq 230) * (floor(dis_end_cycle) eq 1510) * (floor(dis2_cycle) eq 1615) * (floor(dis2_end_cycle) eq 1871) * (floor(reset_cycle) eq 135) * (floor(latch_cycle) eq 1874) * (floor(en_end_cycle) eq 1875) * (sel0_high gt 0.9) * (sel1_high lt 0.1)
if ok > 0.5
  echo "smoke_ok = 1"
else
  echo "smoke_ok = 0"
end
.endc
.end
