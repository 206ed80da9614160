.include $ROOT/cells/core.spice
.include $ROOT/cells/column.spice

* supplies and reference
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
iref vdd iref {73n*iref_scale}

* 250 MHz clock and reset through their drivers
* the clock edges are smooth (175 ps from 10 to 90 %), because a pulse source's corners are
* breakpoints that cost the whole column about 30 time points a cycle
bclk clk_source 0 v = {vdd}*(0.5 + 0.5*tanh(8*sin(2*pi*250e6*(time - 2e-9))))
rclk clk_source clk 200
vrst rst_source 0 pwl(0 0 20n 0 20.15n {vdd})
rrst rst_source rst_n 1k
crst rst_n 0 5f

* conversion control
ain [clk rst_n cmp] [clk_d rst_n_d cmp_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
alogic [clk_d rst_n_d cmp_d]
+ [en_d sam_d az_d ofs_d dis_d clr_d sel2_d sel1_d sel0_d rst2_d rst1_d rst0_d
+  d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d valid_d row1_d row0_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cosim_top.vvp"] delay=100p
aout [en_d sam_d az_d ofs_d dis_d clr_d sel2_d sel1_d sel0_d rst2_d rst1_d rst0_d
+  d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d valid_d]
+ [en_o sam_o az_o ofs_o dis_o clr_o sel2 sel1 sel0 rst2 rst1 rst0
+  d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=150p t_fall=150p

* drivers into the column
ren en_o en 1k
rsam sam_o sam 1k
raz az_o az 1k
rofs ofs_o ofs 1k
rdis dis_o dis 1k
rclr clr_o clr 1k

xcol col iref en sam az ofs dis clr cmp vdd vddh 0 column
* X and CSB float in power-down, so they start where a previous row left them; without this the
* operating point fails and ngspice goes on from a transient one that ignores the photodiode levels
.ic v(xcol.xcore.x)=0.6 v(xcol.csb)=0.7
ccmp cmp 0 5f

* column line and pixel rows
ccol col 0 1p
xpix0 col rstb0 selh0 pd0 vddh 0 pixel
xpix1 col rstb1 selh1 pd1 vddh 0 pixel
xpix2 col rstb2 selh2 pd2 vddh 0 pixel

* photodiode junctions, the n+ drain of an off device to the substrate
* Each bench sets the photodiode capacitance and its exposure. The junction only matters where
* light during the row drives PD below VSS, and it holds PD there near -0.4 V.
xjpd0 pd0 0 0 0 sg13_hv_nmos w=1u l=0.45u
xjpd1 pd1 0 0 0 sg13_hv_nmos w=1u l=0.45u
xjpd2 pd2 0 0 0 sg13_hv_nmos w=1u l=0.45u
xsel0 sel0 selh0 selb0 vdd vddh 0 level_shifter
xsel1 sel1 selh1 selb1 vdd vddh 0 level_shifter
xsel2 sel2 selh2 selb2 vdd vddh 0 level_shifter
xrst0 rst0 rsth0 rstb0 vdd vddh 0 level_shifter
xrst1 rst1 rsth1 rstb1 vdd vddh 0 level_shifter
xrst2 rst2 rsth2 rstb2 vdd vddh 0 level_shifter
