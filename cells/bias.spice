.subckt bias IREF EN VG VC1 VC2 VBN VBC ICOL VDD VSS

* reference diode, IREF flows in at the top
xmr1 IREF IREF mr_1 VSS sg13_hv_nmos w=3.0u l=10u $ one string of 12 units: a quarter of the sink, same area
xmr2 mr_1 IREF mr_2 VSS sg13_hv_nmos w=3.0u l=10u
xmr3 mr_2 IREF mr_3 VSS sg13_hv_nmos w=3.0u l=10u
xmr4 mr_3 IREF mr_4 VSS sg13_hv_nmos w=3.0u l=10u
xmr5 mr_4 IREF mr_5 VSS sg13_hv_nmos w=3.0u l=10u
xmr6 mr_5 IREF mr_6 VSS sg13_hv_nmos w=3.0u l=10u
xmr7 mr_6 IREF mr_7 VSS sg13_hv_nmos w=3.0u l=10u
xmr8 mr_7 IREF mr_8 VSS sg13_hv_nmos w=3.0u l=10u
xmr9 mr_8 IREF mr_9 VSS sg13_hv_nmos w=3.0u l=10u
xmr10 mr_9 IREF mr_10 VSS sg13_hv_nmos w=3.0u l=10u
xmr11 mr_10 IREF mr_11 VSS sg13_hv_nmos w=3.0u l=10u
xmr12 mr_11 IREF VSS VSS sg13_hv_nmos w=3.0u l=10u

* sink gate low-pass, about 6.5 pF with the sink gate
xrf1 IREF RF VSS rppd w=0.5u l=2885u $ 1.5 Mohm, two halves for 3 Mohm: corner 6 to 8 kHz over the corners
xrf2 RF VG VSS rppd w=0.5u l=2885u $ second half
xcf VG VSS cap_cmim w=57.7u l=57.7u $ 5 pF, the smallest that keeps the corner below 10 kHz at bcs

* cascode bias, always on
xmc1 PC IREF mc_1 VSS sg13_hv_nmos w=0.3u l=10u $ 4 units of 0.3/10: about 22 nA
xmc2 mc_1 IREF mc_2 VSS sg13_hv_nmos w=0.3u l=10u
xmc3 mc_2 IREF mc_3 VSS sg13_hv_nmos w=0.3u l=10u
xmc4 mc_3 IREF VSS VSS sg13_hv_nmos w=0.3u l=10u
xpc0 PC PC VDD VDD sg13_lv_pmos w=0.5u l=2u $ weak inversion at 22 nA
xpc1 VC1 PC VDD VDD sg13_lv_pmos w=0.5u l=2u $ copy of xpc0
xpc2 VC2 PC VDD VDD sg13_lv_pmos w=0.5u l=2u $ copy of xpc0
xd11 VC1 VC1 d1_1 VSS sg13_lv_nmos w=0.15u l=10u $ v_eff near 0.3 V puts the main sink drain near 0.3 V
xd12 d1_1 VC1 d1_2 VSS sg13_lv_nmos w=0.15u l=10u
xd13 d1_2 VC1 d1_3 VSS sg13_lv_nmos w=0.15u l=10u
xd14 d1_3 VC1 d1_4 VSS sg13_lv_nmos w=0.15u l=10u
xd15 d1_4 VC1 d1_5 VSS sg13_lv_nmos w=0.15u l=10u
xd16 d1_5 VC1 d1_6 VSS sg13_lv_nmos w=0.15u l=10u
xd17 d1_6 VC1 d1_7 VSS sg13_lv_nmos w=0.15u l=10u
xd18 d1_7 VC1 d1_8 VSS sg13_lv_nmos w=0.15u l=10u
xd19 d1_8 VC1 d1_9 VSS sg13_lv_nmos w=0.15u l=10u
xd110 d1_9 VC1 d1_10 VSS sg13_lv_nmos w=0.15u l=10u
xd111 d1_10 VC1 d1_11 VSS sg13_lv_nmos w=0.15u l=10u
xd112 d1_11 VC1 d1_12 VSS sg13_lv_nmos w=0.15u l=10u
xd113 d1_12 VC1 d1_13 VSS sg13_lv_nmos w=0.15u l=10u
xd114 d1_13 VC1 d1_14 VSS sg13_lv_nmos w=0.15u l=10u
xd115 d1_14 VC1 VSS VSS sg13_lv_nmos w=0.15u l=10u
xd21 VC2 VC2 d2_1 VSS sg13_lv_nmos w=0.15u l=10u $ v_eff near 0.43 V puts the first cascode drain near 0.42 V
xd22 d2_1 VC2 d2_2 VSS sg13_lv_nmos w=0.15u l=10u
xd23 d2_2 VC2 d2_3 VSS sg13_lv_nmos w=0.15u l=10u
xd24 d2_3 VC2 d2_4 VSS sg13_lv_nmos w=0.15u l=10u
xd25 d2_4 VC2 d2_5 VSS sg13_lv_nmos w=0.15u l=10u
xd26 d2_5 VC2 d2_6 VSS sg13_lv_nmos w=0.15u l=10u
xd27 d2_6 VC2 d2_7 VSS sg13_lv_nmos w=0.15u l=10u
xd28 d2_7 VC2 d2_8 VSS sg13_lv_nmos w=0.15u l=10u
xd29 d2_8 VC2 d2_9 VSS sg13_lv_nmos w=0.15u l=10u
xd210 d2_9 VC2 d2_10 VSS sg13_lv_nmos w=0.15u l=10u
xd211 d2_10 VC2 d2_11 VSS sg13_lv_nmos w=0.15u l=10u
xd212 d2_11 VC2 d2_12 VSS sg13_lv_nmos w=0.15u l=10u
xd213 d2_12 VC2 d2_13 VSS sg13_lv_nmos w=0.15u l=10u
xd214 d2_13 VC2 d2_14 VSS sg13_lv_nmos w=0.15u l=10u
xd215 d2_14 VC2 d2_15 VSS sg13_lv_nmos w=0.15u l=10u
xd216 d2_15 VC2 d2_16 VSS sg13_lv_nmos w=0.15u l=10u
xd217 d2_16 VC2 d2_17 VSS sg13_lv_nmos w=0.15u l=10u
xd218 d2_17 VC2 d2_18 VSS sg13_lv_nmos w=0.15u l=10u
xd219 d2_18 VC2 d2_19 VSS sg13_lv_nmos w=0.15u l=10u
xd220 d2_19 VC2 d2_20 VSS sg13_lv_nmos w=0.15u l=10u
xd221 d2_20 VC2 d2_21 VSS sg13_lv_nmos w=0.15u l=10u
xd222 d2_21 VC2 d2_22 VSS sg13_lv_nmos w=0.15u l=10u
xd223 d2_22 VC2 d2_23 VSS sg13_lv_nmos w=0.15u l=10u
xd224 d2_23 VC2 d2_24 VSS sg13_lv_nmos w=0.15u l=10u
xd225 d2_24 VC2 d2_25 VSS sg13_lv_nmos w=0.15u l=10u
xd226 d2_25 VC2 d2_26 VSS sg13_lv_nmos w=0.15u l=10u
xd227 d2_26 VC2 d2_27 VSS sg13_lv_nmos w=0.15u l=10u
xd228 d2_27 VC2 d2_28 VSS sg13_lv_nmos w=0.15u l=10u
xd229 d2_28 VC2 d2_29 VSS sg13_lv_nmos w=0.15u l=10u
xd230 d2_29 VC2 VSS VSS sg13_lv_nmos w=0.15u l=10u

* enabled mirrors
xbr NB IREF VSS VSS sg13_hv_nmos w=1.25u l=5u $ about 10 x IREF, small gate so that EN kicks the reference by little
xen PB EN NB VSS sg13_lv_nmos w=0.5u l=0.13u $ switch only
xpu PB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ parks PB at VDD while EN is low
xpb0 PB PB VDD VDD sg13_lv_pmos w=2u l=1u $ moderate inversion, small gate for a fast start
xpbn VBN PB VDD VDD sg13_lv_pmos w=1.9u l=1u $ near xpb0, about 5 uA in the amplifier
xpbc VBC PB VDD VDD sg13_lv_pmos w=3.3u l=1u $ 5/3 of xpb0, about 15 uA in the comparator
xdn VBN VBN VSS VSS sg13_lv_nmos w=2u l=2u $ a quarter of the amplifier load
xdc VBC VBC VSS VSS sg13_lv_nmos w=1u l=1u $ comparator tail unit
xcol ICOL VBN VSS VSS sg13_lv_nmos w=1.5u l=2u $ 0.75 x xdn, 0.5 to 0.75 uA out of the column sink over the corners
xoffn VBN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ holds the load off
xoffc VBC ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ holds the tails off

* EN inverter
xin ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ logic drive
xip ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ logic drive
.ends
