pixel_transfer: pixel reset level and follower slope on the column's own load

.include $ROOT/cells/core.spice
.include $ROOT/cells/column.spice

* supplies and reference
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
iref vdd iref {73n*iref_scale}

* column enabled and sampling, amplifier in auto-zero
* This is the column's state while the row is read, so the line carries the sink current and
* Cs behind the closed switch.
ven en_src 0 {vdd}
vsam sam_src 0 {vdd}
vaz az_src 0 {vdd}
ren en_src en 1k
rsam sam_src sam 1k
raz az_src az 1k
xcol col iref en sam az 0 0 0 cmp vdd vddh 0 column
* With EN and SAM high the column sink's gates are held. A bench inductor keeps each at its
* replica's level in the operating point and the DC sweep, and leaves it held in the transient.
lhc xcol.xsink.r xcol.xsink.c 1t
lhg xcol.xsink.q xcol.xsink.g 1t
ccmp cmp 0 5f
ccol col 0 1p

* row selection
* One shifter drives both select lines, so that one source hands the column from the reset row
* (transient) to the swept row (DC sweep).
vrow row_src 0 {vdd}
rrow row_src row 1k
xsel row sel_reset sel_swept vdd vddh 0 level_shifter

* reset row: PD reset until 200 ns, then floating
vrst rst_src 0 pwl(0 {vdd} 200n {vdd} 200.15n 0)
rrst rst_src rst 1k
xrst rst rsth rstb vdd vddh 0 level_shifter
xpixr col rstb sel_reset pdr vddh 0 pixel
cpdr pdr 0 10f
xjpdr pdr 0 0 0 sg13_hv_nmos w=1u l=0.45u

* swept row: PD forced, reset off
vpd pds 0 {vddh-1}
xpixs col vddh sel_swept pds vddh 0 pixel

.control
set num_threads=1
option method=gear
save v(pdr) v(col) v(vddh)
tran 1n 600n

* reset level: the highest PD after the release, feedthrough included
let pd_reset_v = -1
meas tran pd_reset max v(pdr) from=200n to=600n
if length(pd_reset) = 1
  let pd_reset_v = pd_reset
end
let vddh_v = v(vddh)[0]
set pd_reset_text = "$&pd_reset_v"
set vddh_text = "$&vddh_v"

* transfer of the swept row, PD from 1.6 V below VDDH to 0.5 V above it
* the slope is taken in 5 mV steps, so the solution must be far tighter than the run's reltol
alter vrow dc=0
option reltol=1e-6
let sweep_from = vddh_v - 1.6
let sweep_to = vddh_v + 0.5
set sweep_from_text = "$&sweep_from"
set sweep_to_text = "$&sweep_to"
dc vpd $sweep_from_text $sweep_to_text 5m
let slope = deriv(v(col))
let pd_reset_v = $pd_reset_text
let vddh_v = $vddh_text

* window: from the reset level down to where the column has moved by the 0.8 V input range
let col_reset_v = -1
let pd_low_v = -1
let slope_min = -1
if pd_reset_v > vddh_v - 1.6
  meas dc col_reset find v(col) at=$pd_reset_text
  if length(col_reset) = 1
    let col_reset_v = col_reset
    let col_low = col_reset - 0.8
    set col_low_text = "$&col_low"
    meas dc pd_low when v(col)=$col_low_text rise=1
    if length(pd_low) = 1
      let pd_low_v = pd_low
      set pd_low_text = "$&pd_low_v"
      meas dc slope_worst min slope from=$pd_low_text to=$pd_reset_text
      if length(slope_worst) = 1
        let slope_min = slope_worst
      end
    end
  end
end

let feedthrough_v = pd_reset_v - vddh_v
let pd_swing_v = pd_reset_v - pd_low_v
echo "pd_reset_v = $&pd_reset_v"
echo "feedthrough_v = $&feedthrough_v"
echo "col_reset_v = $&col_reset_v"
echo "pd_swing_v = $&pd_swing_v"
echo "slope_min = $&slope_min"
shell python3 $ROOT/scripts/bench_cpu.py
.endc
.end
