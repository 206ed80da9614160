* amplifier loop stability in the auto-zero and conversion configurations, schematic
* The loops are opened inside the core, so the subcells' schematics are included here.
.include $ROOT/cells/amplifier.spice
.include $ROOT/cells/discharge.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/comparator.spice
.include $ROOT/cells/level_shifter.spice
.include $ROOT/cells/column_sink.spice

* supplies and reference
vdd VDD 0 {vdd}
vddh VDDH 0 {vddh}
iref VDD IREF {73n*iref_scale}
ven EN 0 {vdd}
vofs OFS 0 {vdd}
vdis DIS 0 0
vclr CLR 0 0
vaz AZ 0 0

* column at a mid level through the follower's 13 kohm, with the column sink on ICOL
* The sink draws its current with its gates held, as while SAM is high. A bench inductor keeps
* each gate at its replica's level in the operating point and opens above 0.2 Hz. Cut as after the
* column hold, the sink left its inner nodes without current, and the operating point at fast_hot
* fell back to a transient one.
vcol COL_SOURCE 0 1.5
rcol COL_SOURCE CSB 13k
ccol CSB 0 1p
xlsen EN ENH ENHB VDD VDDH 0 level_shifter
xsink CSB ICOL ENH ENHB 0 VDDH 0 column_sink
lhc xsink.r xsink.c 1t
lhg xsink.q xsink.g 1t

* amplifier with its real loads: the steered sink on X, the comparator on X and Y
xamp CSB X X Y AZ OFS CLR VBN VCN EN VDD 0 amplifier
xdis X DIS CMP VG VC1 VC2 VDD 0 discharge
xbias IREF EN VG VC1 VC2 VBN VCN VBC ICOL VDD 0 bias
xcmp Y X CMP VBC EN AZ VDD 0 comparator
cwx X 0 40f
cwy Y 0 30f
ccmp CMP 0 5f

* In the conversion loop the 100 Mohm path holds the conversion operating point at the auto-zero level,
* its pole near 350 Hz is far below the loop's crossover. DIS is low so that the sink drains the dump.
rdc Y X 100meg

* The auto-zero loop is closed through a bench copy of the cell's switch (xazn, xazp) with a Tian probe
* in series. The cell's switch stays off and adds its off capacitance, which makes the margin slightly
* pessimistic.
vtgn TGN 0 0
vtgp TGP 0 {vdd}
xtgn T TGN Y 0 sg13_lv_nmos w=4u l=0.13u
xtgp T TGP Y VDD sg13_lv_pmos w=8u l=0.13u
vprobe T X dc 0 ac 0
iprobe 0 X dc 0 ac 0

* test current for the conversion loop
ix 0 X dc 0 ac 0

.control
set num_threads=1
* feedback capacitance, unit by unit
op
let vsupply = v(vdd)
set supply = "$&vsupply"
let cf = @c.xamp.xcf1.c1[capacitance] + @c.xamp.xcf2.c1[capacitance] + @c.xamp.xcf3.c1[capacitance] + @c.xamp.xcf4.c1[capacitance] + @c.xamp.xcf5.c1[capacitance] + @c.xamp.xcf6.c1[capacitance]
let cf = cf + @c.xamp.xcf7.c1[capacitance] + @c.xamp.xcf8.c1[capacitance] + @c.xamp.xcf9.c1[capacitance] + @c.xamp.xcf10.c1[capacitance] + @c.xamp.xcf11.c1[capacitance] + @c.xamp.xcf12.c1[capacitance]
let cf = cf + @c.xamp.xcf13.c1[capacitance] + @c.xamp.xcf14.c1[capacitance] + @c.xamp.xcf15.c1[capacitance] + @c.xamp.xcf16.c1[capacitance] + @c.xamp.xcf17.c1[capacitance] + @c.xamp.xcf18.c1[capacitance]
let cf = cf + @c.xamp.xcf19.c1[capacitance] + @c.xamp.xcf20.c1[capacitance] + @c.xamp.xcf21.c1[capacitance] + @c.xamp.xcf22.c1[capacitance] + @c.xamp.xcf23.c1[capacitance] + @c.xamp.xcf24.c1[capacitance]

* conversion: -s Cf Y/i with i into X is L/(1+L)
alter vaz dc=0
alter ix acmag=1
ac dec 40 100 10g
let fu_conv = -1
let ph_conv = 0
let t = -v(y) * 2 * pi * j(frequency) * op1.cf
let loop = t / (1 - t)
let mag = abs(loop)
meas ac fu_conv when mag=1 fall=1
let ph = 180 / pi * cph(loop)
meas ac ph_conv find ph at=fu_conv
* the continuous phase starts at +180 or -180 with the loop's DC sign, so the crossing's phase is
* taken into (-360, 0] before the margin
let ph_conv = ph_conv - 360 * ceil(ph_conv / 360)
let pm_conv = 180 + ph_conv
echo phase_margin_conv_deg = $&pm_conv
echo unity_conv_hz = $&fu_conv

* auto-zero: Tian probe in series with the bench copy of the switch
alter ix acmag=0
alter vtgn dc=$supply
alter vtgp dc=0
alter vprobe acmag=1
ac dec 40 100 10g
let vforward = v(x)
let iforward = i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 100 10g
let fu_az = -1
let ph_az = 0
let loop = -1 / (1 - 1 / (2 * (ac2.iforward * v(x) - ac2.vforward * i(vprobe)) - ac2.vforward - i(vprobe)))
let mag = abs(loop)
meas ac fu_az when mag=1 fall=1
let ph = 180 / pi * cph(loop)
meas ac ph_az find ph at=fu_az
let ph_az = ph_az - 360 * ceil(ph_az / 360)
let pm_az = 180 + ph_az
echo phase_margin_az_deg = $&pm_az
echo unity_az_hz = $&fu_az

if ac1.fu_conv <= 0 | fu_az <= 0
  echo "stability: a loop has no unity-gain crossing, no figure"
  quit 1
end
let worst = pm_az
if ac1.pm_conv < pm_az
  let worst = ac1.pm_conv
end
echo phase_margin_deg = $&worst
shell python3 $ROOT/scripts/bench_cpu.py
.endc
.end
