.subckt bias IREF EN VG VC1 VC2 VBN VCN VBC ICOL VDD VSS

* reference diode, IREF flows in at the top
xmr1 IREF IREF mr_1 VSS sg13_hv_nmos w=4.2u l=10u $ one string of 18 units: a quarter of the sink, same area
xmr2 mr_1 IREF mr_2 VSS sg13_hv_nmos w=4.2u l=10u $ string unit
xmr3 mr_2 IREF mr_3 VSS sg13_hv_nmos w=4.2u l=10u $ string unit
xmr4 mr_3 IREF mr_4 VSS sg13_hv_nmos w=4.2u l=10u $ string unit
xmr5 mr_4 IREF mr_5 VSS sg13_hv_nmos w=4.2u l=10u $ string unit
xmr6 mr_5 IREF mr_6 VSS sg13_hv_nmos w=4.2u l=10u $ string unit
xmr7 mr_6 IREF mr_7 VSS sg13_hv_nmos w=4.2u l=10u $ string unit
xmr8 mr_7 IREF mr_8 VSS sg13_hv_nmos w=4.2u l=10u $ string unit
xmr9 mr_8 IREF mr_9 VSS sg13_hv_nmos w=4.2u l=10u $ string unit
xmr10 mr_9 IREF mr_10 VSS sg13_hv_nmos w=4.2u l=10u $ string unit
xmr11 mr_10 IREF mr_11 VSS sg13_hv_nmos w=4.2u l=10u $ string unit
xmr12 mr_11 IREF mr_12 VSS sg13_hv_nmos w=4.2u l=10u $ string unit
xmr13 mr_12 IREF mr_13 VSS sg13_hv_nmos w=4.2u l=10u $ string unit
xmr14 mr_13 IREF mr_14 VSS sg13_hv_nmos w=4.2u l=10u $ string unit
xmr15 mr_14 IREF mr_15 VSS sg13_hv_nmos w=4.2u l=10u $ string unit
xmr16 mr_15 IREF mr_16 VSS sg13_hv_nmos w=4.2u l=10u $ string unit
xmr17 mr_16 IREF mr_17 VSS sg13_hv_nmos w=4.2u l=10u $ string unit
xmr18 mr_17 IREF VSS VSS sg13_hv_nmos w=4.2u l=10u $ string unit

* sink gate low-pass, about 6 pF with the sink gate
* Every pF on VG or IREF adds about 25 us to the cold start, and so does every Mohm of the filter.
xrf1 IREF RF VSS rppd w=0.5u l=3420u $ 1.8 Mohm, two halves for 3.6 Mohm: corner 10 to 14 kHz, and I_DIS within 1 % of its current by 180 us at slow_cold
xrf2 RF VG VSS rppd w=0.5u l=3420u $ second half
xcf VG VSS cap_cmim w=31.6u l=31.6u $ 1.5 pF beside the 4.4 pF sink gate

* cascode bias, always on
xmc1 PC IREF mc_1 VSS sg13_hv_nmos w=0.3u l=10u $ 4 units of 0.3/10: about 22 nA
xmc2 mc_1 IREF mc_2 VSS sg13_hv_nmos w=0.3u l=10u $ string unit
xmc3 mc_2 IREF mc_3 VSS sg13_hv_nmos w=0.3u l=10u $ string unit
xmc4 mc_3 IREF VSS VSS sg13_hv_nmos w=0.3u l=10u $ string unit
xpc0 PC PC VDD VDD sg13_lv_pmos w=0.5u l=2u $ weak inversion at 22 nA
xpc1 VC1 PC VDD VDD sg13_lv_pmos w=1u l=2u $ twice xpc0, 44 nA raises VC1 so the main strings saturate
xpc2 VC2 PC VDD VDD sg13_lv_pmos w=1u l=2u $ twice xpc0
xd11 VC1 VC1 d1_1 VSS sg13_lv_nmos w=0.15u l=10u $ v_eff near 0.3 V puts the main sink drain near 0.3 V
xd12 d1_1 VC1 d1_2 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd13 d1_2 VC1 d1_3 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd14 d1_3 VC1 d1_4 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd15 d1_4 VC1 d1_5 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd16 d1_5 VC1 d1_6 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd17 d1_6 VC1 d1_7 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd18 d1_7 VC1 d1_8 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd19 d1_8 VC1 d1_9 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd110 d1_9 VC1 d1_10 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd111 d1_10 VC1 d1_11 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd112 d1_11 VC1 d1_12 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd113 d1_12 VC1 d1_13 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd114 d1_13 VC1 d1_14 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd115 d1_14 VC1 VSS VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd21 VC2 VC2 d2_1 VSS sg13_lv_nmos w=0.15u l=10u $ v_eff near 0.43 V puts the first cascode drain near 0.42 V
xd22 d2_1 VC2 d2_2 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd23 d2_2 VC2 d2_3 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd24 d2_3 VC2 d2_4 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd25 d2_4 VC2 d2_5 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd26 d2_5 VC2 d2_6 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd27 d2_6 VC2 d2_7 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd28 d2_7 VC2 d2_8 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd29 d2_8 VC2 d2_9 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd210 d2_9 VC2 d2_10 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd211 d2_10 VC2 d2_11 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd212 d2_11 VC2 d2_12 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd213 d2_12 VC2 d2_13 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd214 d2_13 VC2 d2_14 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd215 d2_14 VC2 d2_15 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd216 d2_15 VC2 d2_16 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd217 d2_16 VC2 d2_17 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd218 d2_17 VC2 d2_18 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd219 d2_18 VC2 d2_19 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd220 d2_19 VC2 d2_20 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd221 d2_20 VC2 d2_21 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd222 d2_21 VC2 d2_22 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd223 d2_22 VC2 d2_23 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd224 d2_23 VC2 d2_24 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd225 d2_24 VC2 d2_25 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd226 d2_25 VC2 d2_26 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd227 d2_26 VC2 d2_27 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd228 d2_27 VC2 d2_28 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd229 d2_28 VC2 d2_29 VSS sg13_lv_nmos w=0.15u l=10u $ string unit
xd230 d2_29 VC2 VSS VSS sg13_lv_nmos w=0.15u l=10u $ string unit

* column sink reference, always on
* The sink's replica takes its current from here and not from VBN, whose CLR and AZ kicks moved the line.
xcol1 ICOL IREF col_1 VSS sg13_hv_nmos w=0.3u l=10u $ 8 units of 0.3/10: about 12 nA
xcol2 col_1 IREF col_2 VSS sg13_hv_nmos w=0.3u l=10u $ string unit
xcol3 col_2 IREF col_3 VSS sg13_hv_nmos w=0.3u l=10u $ string unit
xcol4 col_3 IREF col_4 VSS sg13_hv_nmos w=0.3u l=10u $ string unit
xcol5 col_4 IREF col_5 VSS sg13_hv_nmos w=0.3u l=10u $ string unit
xcol6 col_5 IREF col_6 VSS sg13_hv_nmos w=0.3u l=10u $ string unit
xcol7 col_6 IREF col_7 VSS sg13_hv_nmos w=0.3u l=10u $ string unit
xcol8 col_7 IREF VSS VSS sg13_hv_nmos w=0.3u l=10u $ string unit

* enabled mirrors
xbr NB IREF VSS VSS sg13_hv_nmos w=1.4u l=1.4u $ about 40 x IREF; still 2 um2 of gate, because its drain falls to VSS in power-down and the channel charge it gives back at EN moves VG
xen PB EN NB VSS sg13_lv_nmos w=0.5u l=0.13u $ switch only
xpu PB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ parks PB at VDD while EN is low
xpb0 PB PB VDD VDD sg13_lv_pmos w=4u l=4u ng=2 $ gm/id near 8 for low noise; PB's gates per uA of xbr as before, so PB falls as fast at wake
xpbn VCN PB VDD VDD sg13_lv_pmos w=2.7u l=4u $ 0.68 x xpb0, 2 uA through xrcn into xdn
xpbm VBN PB VDD VDD sg13_lv_pmos w=5.4u l=4u ng=2 $ twice xpbn, straight into xdn
xrcn VCN VBN VSS rppd w=0.5u l=87u $ 45 kohm: VCN sits 90 mV over VBN, the load's vds under its cascode
xpbc VBC PB VDD VDD sg13_lv_pmos w=1.6u l=4u $ 0.4 x xpb0, about 25 uA in the comparator
* The load's current noise in the auto-zero sets the charge frozen on X, and the chain's share of it
* falls with the current in xbr, xpb0 and xdn. xdn is three of the former 6 um diode at 6 uA, the same
* density, so VBN and the load current stay as they were.
xdn VBN VBN VSS VSS sg13_lv_nmos w=18u l=2u ng=3 $ the load mirror's diode at 6 uA
xdc VBC VBC VSS VSS sg13_lv_nmos w=1u l=1u $ comparator tail unit
xoffn VBN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ holds the load off
xoffc VBC ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ holds the tails off

* EN inverter
xin ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ logic drive
xip ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ logic drive
.ends
