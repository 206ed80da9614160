.subckt discharge X DIS CMP VG VC1 VC2 VDD VSS

* main sink, two strings in parallel
* Thin-oxide gates of this area leak several nA at fast_hot, which the gate filter resistor and the
* 66 nA reference cannot carry, so the sink and its reference are hv devices.
xma1 S0 VG ma_1 VSS sg13_hv_nmos w=4.2u l=10u $ 9 x 10 um per string, 2 strings: 756 um2 at gm/id near 7, for hv vth mismatch and reference flicker noise
xma2 ma_1 VG ma_2 VSS sg13_hv_nmos w=4.2u l=10u $ string unit
xma3 ma_2 VG ma_3 VSS sg13_hv_nmos w=4.2u l=10u $ string unit
xma4 ma_3 VG ma_4 VSS sg13_hv_nmos w=4.2u l=10u $ string unit
xma5 ma_4 VG ma_5 VSS sg13_hv_nmos w=4.2u l=10u $ string unit
xma6 ma_5 VG ma_6 VSS sg13_hv_nmos w=4.2u l=10u $ string unit
xma7 ma_6 VG ma_7 VSS sg13_hv_nmos w=4.2u l=10u $ string unit
xma8 ma_7 VG ma_8 VSS sg13_hv_nmos w=4.2u l=10u $ string unit
xma9 ma_8 VG VSS VSS sg13_hv_nmos w=4.2u l=10u $ string unit
xmb1 S0 VG mb_1 VSS sg13_hv_nmos w=4.2u l=10u $ second string
xmb2 mb_1 VG mb_2 VSS sg13_hv_nmos w=4.2u l=10u $ string unit
xmb3 mb_2 VG mb_3 VSS sg13_hv_nmos w=4.2u l=10u $ string unit
xmb4 mb_3 VG mb_4 VSS sg13_hv_nmos w=4.2u l=10u $ string unit
xmb5 mb_4 VG mb_5 VSS sg13_hv_nmos w=4.2u l=10u $ string unit
xmb6 mb_5 VG mb_6 VSS sg13_hv_nmos w=4.2u l=10u $ string unit
xmb7 mb_6 VG mb_7 VSS sg13_hv_nmos w=4.2u l=10u $ string unit
xmb8 mb_7 VG mb_8 VSS sg13_hv_nmos w=4.2u l=10u $ string unit
xmb9 mb_8 VG VSS VSS sg13_hv_nmos w=4.2u l=10u $ string unit

* cascodes, weak inversion so each needs about 0.1 V
xc1 S1 VC1 S0 VSS sg13_lv_nmos w=2u l=1u $ gm/id near 22 at 293 nA, vdsat 0.1 V
xc2 S2 VC2 S1 VSS sg13_lv_nmos w=2u l=1u $ same as xc1

* steering pair, the sink never turns off
xon X DISQ S2 VSS sg13_lv_nmos w=2u l=0.13u $ wide enough to sit in triode, so S2 follows X and leaves the cascodes room
xdump VDD DISN S2 VSS sg13_lv_nmos w=2u l=0.13u $ matches xon so S2 barely moves when steering

* stop latch, SN = NAND(CMP, DIS), STOP = NAND(SN, STOPB), STOPB = NAND(DIS, STOP)
* The first rise of CMP in a window sets STOP, which steers I_DIS to the dump until DIS falls, so
* every conversion leaves Y just past its crossing. In power-down STOP is the one latch node held
* low, by two pmos. This kit's lv nmos leaks least at its shortest length (0.5 nA at 0.3/0.13 um
* against 5.6 nA at 0.3/0.5 um, fast_hot), so only those two pmos are long.
xsn1 SN CMP sn_1 VSS sg13_lv_nmos w=0.3u l=0.13u $ smallest gate on CMP, which also drives the synchronizer
xsn2 sn_1 DIS VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ off in power-down, stacked under xsn1
xsn3 SN CMP VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ smallest gate on CMP
xsn4 SN DIS VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ logic drive
xst1 STOP SN st_1 VSS sg13_lv_nmos w=0.3u l=0.13u $ on in power-down, shortest for the least gate current
xst2 st_1 STOPB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ as xst1
xst3 STOP SN VDD VDD sg13_lv_pmos w=0.3u l=1u $ off in power-down, 0.08 nA at fast_hot against 1.6 nA at 0.13 um; switches once a window
xst4 STOP STOPB VDD VDD sg13_lv_pmos w=0.3u l=1u $ as xst3
xsb1 STOPB DIS sb_1 VSS sg13_lv_nmos w=0.3u l=0.13u $ off in power-down, stacked with xsb2
xsb2 sb_1 STOP VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ as xsb1
xsb3 STOPB DIS VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ clears the latch while DIS is low
xsb4 STOPB STOP VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ logic drive

* steering drive, DISN = NAND(DIS, STOPB)
xi1n DISN DIS dn_1 VSS sg13_lv_nmos w=0.3u l=0.13u $ logic drive, off in power-down as in the former inverter
xi1s dn_1 STOPB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ logic drive
xi1p DISN DIS VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ logic drive
xi1q DISN STOPB VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ turns xdump on at the stop
xi2n DISQ DISN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ logic drive
xi2p DISQ DISN VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ logic drive
.ends
