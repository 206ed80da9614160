.subckt level_shifter IN OUT OUTB VDD VDDH VSS

* input inverter
xmn0 INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ drives only the 4 um pull-down gate
xmp0 INB IN VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the nmos for equal edges

* cross-coupled latch
xmn1 A IN VSS VSS sg13_hv_nmos w=4u l=0.45u $ 23 uA/um at vgs 1.08 V (slow_cold): 4:1 over the load at vsg 3.6 V
xmn2 B INB VSS VSS sg13_hv_nmos w=4u l=0.45u $ same as xmn1
xmp1 A B VDDH VDDH sg13_hv_pmos w=0.5u l=2u $ long and narrow so the 1.08 V pull-down wins
xmp2 B A VDDH VDDH sg13_hv_pmos w=0.5u l=2u $ same as xmp1

* output buffers
xmn3 OUT A VSS VSS sg13_hv_nmos w=1u l=0.45u $ 0.27 ns into 50 fF at slow_cold (driver delay table)
xmp3 OUT A VDDH VDDH sg13_hv_pmos w=2u l=0.4u $ twice the nmos for equal edges
xmn4 OUTB B VSS VSS sg13_hv_nmos w=1u l=0.45u $ as xmn3
xmp4 OUTB B VDDH VDDH sg13_hv_pmos w=2u l=0.4u $ as xmp3
.ends
