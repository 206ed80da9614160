.subckt comparator INP INN OUT VBC EN VDD VSS

* first stage, most of the current for low noise
xt1 T1 VBC VSS VSS sg13_lv_nmos w=4u l=1u $ 4 tail units, 6 uA
xp1 A1M INP T1 VSS sg13_lv_nmos w=10u l=1u ng=2 $ gm/id near 20, vgs 0.35 V leaves the tail 0.25 V at 0.63 V input, 10 um2 against flicker noise
xn1 A1P INN T1 VSS sg13_lv_nmos w=10u l=1u ng=2 $ matches xp1
xr1m VDD A1M VSS rppd w=0.5u l=192u $ 100 kohm, gain near 5
xr1p VDD A1P VSS rppd w=0.5u l=192u $ 100 kohm

* second stage
xt2 T2 VBC VSS VSS sg13_lv_nmos w=2u l=1u $ 2 tail units, 3 uA
xp2 A2M A1P T2 VSS sg13_lv_nmos w=2u l=0.5u $ gm/id near 20
xn2 A2P A1M T2 VSS sg13_lv_nmos w=2u l=0.5u $ matches xp2
xr2m VDD A2M VSS rppd w=0.5u l=385u $ 200 kohm, gain near 5
xr2p VDD A2P VSS rppd w=0.5u l=385u $ 200 kohm

* third stage
xt3 T3 VBC VSS VSS sg13_lv_nmos w=2u l=1u $ 2 tail units, 3 uA
xp3 A3M A2P T3 VSS sg13_lv_nmos w=2u l=0.5u $ gm/id near 20
xn3 A3P A2M T3 VSS sg13_lv_nmos w=2u l=0.5u $ matches xp3
xr3m VDD A3M VSS rppd w=0.5u l=385u $ 200 kohm, gain near 5
xr3p VDD A3P VSS rppd w=0.5u l=385u $ 200 kohm
xc3m A3M VSS cap_cmim w=13.3u l=13.3u $ 265 fF, the last pole sets the noise bandwidth near 5 MHz for every stage
xc3p A3P VSS cap_cmim w=13.3u l=13.3u $ 265 fF

* output stage to CMOS levels
xt4 T4 VBC VSS VSS sg13_lv_nmos w=2u l=1u $ 2 tail units, 3 uA
xp4 D4 A3P T4 VSS sg13_lv_nmos w=2u l=0.5u $ gain near 30 with xm4b
xn4 O4 A3M T4 VSS sg13_lv_nmos w=2u l=0.5u $ matches xp4
xm4a D4 D4 VDD VDD sg13_lv_pmos w=2u l=0.5u $ mirror, vsg near 0.4 V
xm4b O4 D4 VDD VDD sg13_lv_pmos w=2u l=0.5u $ matches xm4a
xoff O4 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ holds OUT low while the tails are off

* buffer
xb1n OB O4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ small input load on O4
xb1p OB O4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ small input load on O4
xb2n OUT OB VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ drives the synchronizer flop
xb2p OUT OB VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ drives the synchronizer flop

* wire estimates
cw1m A1M VSS 10f
cw1p A1P VSS 10f
cw2m A2M VSS 10f
cw2p A2P VSS 10f
cw3m A3M VSS 10f
cw3p A3P VSS 10f
cw4 O4 VSS 5f

* EN inverter
xen ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ logic drive
xep ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ logic drive
.ends
