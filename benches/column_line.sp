* column line settling, three pixels on one line, whole column, each row after a long and a short power-down

.include $ROOT/cells/column.spice
.include $ROOT/cells/core.spice
.include $ROOT/benches/row_timing.inc
.option method=gear

* supplies and reference
vdd VDD 0 {vdd}
vddh VDDH 0 {vddh}
iref VDD IREF {73n*iref_scale}

* row control, 1.2 V logic through 1 kohm with 150 ps edges
* EN spans the row, CLR its first cycles as in the sequencer
.param tr=150p
.param row1=1.5u row2=5.0u clear={clear_wake_end*cycle}
venable enable_src 0 pwl(0 0 {row1} 0 {row1+tr} {vdd} {row1+3u} {vdd} {row1+3u+tr} 0
+ {row2} 0 {row2+tr} {vdd} {row2+3u} {vdd} {row2+3u+tr} 0)
vclr clr_src 0 pwl(0 0 {row1} 0 {row1+tr} {vdd} {row1+clear} {vdd} {row1+clear+tr} 0
+ {row2} 0 {row2+tr} {vdd} {row2+clear} {vdd} {row2+clear+tr} 0)
vsel1 sel1_src 0 pwl(0 0 {row1} 0 {row1+tr} {vdd} {row1+3u} {vdd} {row1+3u+tr} 0)
vsel2 sel2_src 0 pwl(0 0 {row2} 0 {row2+tr} {vdd} {row2+3u} {vdd} {row2+3u+tr} 0)
vrst1 rst1_src 0 pwl(0 {vdd} 300n {vdd} {300n+tr} 0 {row1+2.04u} 0 {row1+2.04u+tr} {vdd} {row1+2.24u} {vdd} {row1+2.24u+tr} 0)
vrst2 rst2_src 0 pwl(0 {vdd} 300n {vdd} {300n+tr} 0 {row2+2.04u} 0 {row2+2.04u+tr} {vdd} {row2+2.24u} {vdd} {row2+2.24u+tr} 0)
vrst3 rst3_src 0 pwl(0 {vdd} 300n {vdd} {300n+tr} 0)
* SAM and AZ stay asserted through power-down, as the sequencer drives them
vsample sample_src 0 {vdd}
renable enable_src enable 1k
rsam sample_src sam 1k
raz sample_src az 1k
rclr clr_src clr 1k
rsel1 sel1_src sel1_in 1k
rsel2 sel2_src sel2_in 1k
rrst1 rst1_src rst1_in 1k
rrst2 rst2_src rst2_in 1k
rrst3 rst3_src rst3_in 1k
vofs ofs 0 0
vdis dis 0 0

* row drivers
xlssel1 sel1_in SEL1 sel1_out_b VDD VDDH 0 level_shifter
xlssel2 sel2_in SEL2 sel2_out_b VDD VDDH 0 level_shifter
xlsrst1 rst1_in rst1_out RSTB1 VDD VDDH 0 level_shifter
xlsrst2 rst2_in rst2_out RSTB2 VDD VDDH 0 level_shifter
xlsrst3 rst3_in rst3_out RSTB3 VDD VDDH 0 level_shifter

* photodiodes: 5 fF each, charge integrated before the rows
cpd1 PD1 0 5f
cpd2 PD2 0 5f
cpd3 PD3 0 5f
* the first run codes the mid row first, the second the full-well row, so each row is run once
* right after the long power-down of the operating point and once after 0.5 us of power-down
.param mid=3.95n full=6.2n first=0
.param iph1={first ? full : mid} iph2={first ? mid : full}
iph1 PD1 0 pwl(0 0 400n 0 {400n+tr} {iph1} 1.4u {iph1} {1.4u+tr} 0)
iph2 PD2 0 pwl(0 0 400n 0 {400n+tr} {iph2} 1.4u {iph2} {1.4u+tr} 0)

* pixels, row 3 stays dark and unselected
xpx1 COL RSTB1 SEL1 PD1 VDDH 0 pixel
xpx2 COL RSTB2 SEL2 PD2 VDDH 0 pixel
xpx3 COL RSTB3 0 PD3 VDDH 0 pixel

* line, with the column's own sink, switch and core
cline COL 0 1p
xcol COL IREF enable sam az ofs dis clr CMP VDD VDDH 0 column
ccmp CMP 0 5f

.control
set num_threads=1
save v(COL) v(xcol.csb) v(xcol.icol) v(PD1) v(PD2) v(IREF) v(xcol.xsink.c) v(xcol.xsink.g) v(xcol.xsink.r) v(xcol.xsink.q)
* figures live in vectors made before the first run, because each run starts a new plot
let settle_of = vector(4) * 0 - 1
let levels = vector(4) * 0 - 1
let held = vector(9) * 0 - 1
let failed = 0
let run = 0
while run < 2
  alterparam first = $&run
  reset
  tran 1n 8.1u 0 2n

  * a failed operating point falls back to a transient one, which leaves the reference far from its level
  let iref_start = -1
  let iref_end = -1
  meas tran iref_start find v(IREF) at=10n
  meas tran iref_end find v(IREF) at=8u
  if iref_start < 0 or iref_end < 0 or abs(iref_end - iref_start) > 20m
    echo "column_line: the reference moved from $&iref_start to $&iref_end V, not at its operating point, no figure"
    quit 1
  end

  * each row: signal sample at 500 ns, settled references 1.0 and 1.5 us later
  * the pixel leaks on, so the reference is moved back by the follower's share of the PD drift
  let k = 1
  while k < 3
    if k = 1
      let row = 1.5u
      set pdnode = PD1
    else
      let row = 5.0u
      set pdnode = PD2
    end
    let ts = row + 500n
    let ta = row + 1.5u
    let tb = row + 2.0u
    let tr = row + 2.9u
    let col_s = -1
    let col_a = -1
    let col_b = -1
    let col_r = -1
    let csb_s = -1
    let csb_b = -1
    meas tran col_s find v(COL) at=$&ts
    meas tran col_a find v(COL) at=$&ta
    meas tran col_b find v(COL) at=$&tb
    meas tran col_r find v(COL) at=$&tr
    meas tran csb_s find v(xcol.csb) at=$&ts
    meas tran csb_b find v(xcol.csb) at=$&tb
    meas tran pd_s find v($pdnode) at=$&ts
    meas tran pd_a find v($pdnode) at=$&ta
    meas tran pd_b find v($pdnode) at=$&tb
    if col_s < 0 or col_a < 0 or col_b < 0 or col_r < 0 or csb_s < 0 or csb_b < 0
      let failed = 1
    end
    let gain = 1
    if abs(pd_b - pd_a) > 0.2m
      let gain = (col_b - col_a) / (pd_b - pd_a)
    end
    let drift = gain * (pd_b - pd_s)
    let settle = 1000*max(abs(col_s - col_b + drift), abs(csb_s - csb_b + drift))

    * slots: mid and full-well rows after the long power-down, then after the short one
    let full = run
    if k = 2
      let full = 1 - run
    end
    let settle_of[full + 2*(k - 1)] = settle
    let levels[full] = col_r - col_b
    let levels[full + 2] = col_b
    if k = 1 and run = 0
      let held[0] = 1000*abs(pd_b - pd_s)/1.5
    end
    let k = k + 1
  end

  * held gates of the sink in the first row, which starts from the power-down operating point
  if run = 0
    let t_before = 1.5u - 5n
    let t_open = 1.5u + 2n
    let t_sample = 1.5u + 500n
    let t_hold = 1.5u + 1.2u
    let c_before = -1
    let c_open = -1
    let c_sample = -1
    let c_hold = -1
    let g_before = -1
    let g_open = -1
    let g_sample = -1
    let g_hold = -1
    meas tran c_before find v(xcol.xsink.c) at=$&t_before
    meas tran c_open find v(xcol.xsink.c) at=$&t_open
    meas tran c_sample find v(xcol.xsink.c) at=$&t_sample
    meas tran c_hold find v(xcol.xsink.c) at=$&t_hold
    meas tran g_before find v(xcol.xsink.g) at=$&t_before
    meas tran g_open find v(xcol.xsink.g) at=$&t_open
    meas tran g_sample find v(xcol.xsink.g) at=$&t_sample
    meas tran g_hold find v(xcol.xsink.g) at=$&t_hold
    if c_before <= 0 or c_open <= 0 or c_sample <= 0 or c_hold <= 0 or g_before <= 0 or g_open <= 0 or g_sample <= 0 or g_hold <= 0
      let failed = 1
    end
    let held[1] = 1000*(c_open - c_before)
    let held[2] = 1000*(c_sample - c_before)
    let held[3] = 1e6*(c_hold - c_sample)
    let held[4] = 1000*(g_open - g_before)
    let held[5] = 1000*(g_sample - g_before)
    let held[6] = 1e6*(g_hold - g_sample)
    meas tran hold_v max v(COL) from=4.6u to=5.0u
    meas tran icol_max_v max v(xcol.icol) from=1.0u to=8.1u
    let held[7] = hold_v
    let held[8] = icol_max_v

    * waveforms across the first wake, for the datasheet's plot
    wrdata column_wake.txt v(COL) v(xcol.xsink.c) v(xcol.xsink.r) v(xcol.xsink.g) v(xcol.xsink.q)
  end
  let run = run + 1
end
if failed = 1 or vecmin(settle_of) < 0
  echo "column_line: a measure failed, no figure"
  quit 1
end
let settle_long_mid_mv = settle_of[0]
let settle_long_full_mv = settle_of[1]
let settle_short_mid_mv = settle_of[2]
let settle_short_full_mv = settle_of[3]
let settle_mv = vecmax(settle_of)
let step_mid_v = levels[0]
let step_full_v = levels[1]
let signal_mid_v = levels[2]
let signal_full_v = levels[3]
let pd_drift_mv_per_us = held[0]
let gate_open_mv = held[1]
let gate_wake_mv = held[2]
let gate_droop_uv = held[3]
let cascode_open_mv = held[4]
let cascode_wake_mv = held[5]
let cascode_droop_uv = held[6]
let hold_v = held[7]
let icol_max_v = held[8]
print settle_long_mid_mv settle_long_full_mv settle_short_mid_mv settle_short_full_mv settle_mv
print pd_drift_mv_per_us step_mid_v step_full_v signal_mid_v signal_full_v hold_v icol_max_v
print gate_open_mv gate_wake_mv gate_droop_uv cascode_open_mv cascode_wake_mv cascode_droop_uv
shell python3 $ROOT/scripts/bench_cpu.py
.endc
.end
