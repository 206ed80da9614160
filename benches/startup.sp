* bias start-up from all nodes at 0 V
.include $ROOT/cells/core.spice
.option method=gear

* supply ramps up in 1 us, EN follows it
vdd VDD 0 PWL(0 0 1u {vdd})
iref VDD IREF PWL(0 0 1u {73n*iref_scale})
vicol ICOL 0 0.8
vens ENS 0 PWL(0 0 1u {vdd})
ren ENS EN 1k
vaz AZS 0 0
raz AZS AZ 1k
vofs OFSS 0 0
rofs OFSS OFS 1k
vdis DISS 0 0
rdis DISS DIS 1k
vclr CLRS 0 0
rclr CLRS CLR 1k
vcsb CSBS 0 1.5
rcsb CSBS CSB 2k

xdut CSB IREF ICOL EN AZ OFS DIS CLR CMP VDD 0 core
ccmp CMP 0 5f

.control
set num_threads=1
save v(xdut.vg) v(xdut.vc1) v(xdut.vc2) v(xdut.vbn) v(xdut.vbc)
tran 20n 300u uic
let all_settled = 1
foreach node vg vc1 vc2 vbn vbc
  let wave = v(xdut.$node)
  let final = wave[length(wave) - 1]
  let deviation = abs(wave / final - 1)
  meas tran settle_$node when deviation=0.01 cross=last
  let settle = settle_$node
  if settle > 200e-6
    let all_settled = 0
  end
  let settle_us = settle * 1e6
  set label = settle_{$node}_us
  echo $label = $&settle_us
end
echo settled = $&all_settled
.endc
.end
