.subckt sample_switch COL CSB SAMH SAMHB VDDH VSS
xmn CSB SAMH COL VSS sg13_hv_nmos w=6u l=0.45u $ carries the low end of the 0.9 to 2.6 V range
xmp CSB SAMHB COL VDDH sg13_hv_pmos w=12u l=0.4u $ carries the top, together at most 0.91 kohm (1.5 ns on 1.6 pF)
.ends
