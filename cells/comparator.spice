.subckt comparator INP INN OUT VBC EN AZ VDD VSS

* first stage, most of the current for low noise
xt1 T1 VBC TS VSS sg13_lv_nmos w=8u l=1u $ 8 tail units, about 16 uA: the pair's gm sets most of the decision noise
xp1 A1M INP T1 VSS sg13_lv_nmos w=10u l=1u ng=2 $ gm/id near 20, vgs 0.39 V leaves the tail 0.26 V at a 0.65 V input at slow_cold, 10 um2 against flicker noise
xn1 A1P INN T1 VSS sg13_lv_nmos w=10u l=1u ng=2 $ matches xp1
xr1m VDD A1M VSS rppd w=0.5u l=96u $ 50 kohm, gain near 5 at the doubled current
xr1p VDD A1P VSS rppd w=0.5u l=96u $ 50 kohm

* every tail returns through one switch, which stacks their leakage off in power-down
xts TS EN VSS VSS sg13_lv_nmos w=8u l=0.13u $ switch only, 2 mV at 25 uA

* second stage
xt2 T2 VBC TS VSS sg13_lv_nmos w=2u l=1u $ 2 tail units, 3 uA
xp2 A2M A1P T2 VSS sg13_lv_nmos w=2u l=0.5u $ gm/id near 20
xn2 A2P A1M T2 VSS sg13_lv_nmos w=2u l=0.5u $ matches xp2
xr2m VDD A2M VSS rppd w=0.5u l=385u $ 200 kohm, gain near 5
xr2p VDD A2P VSS rppd w=0.5u l=385u $ 200 kohm

* third stage
xt3 T3 VBC TS VSS sg13_lv_nmos w=2u l=1u $ 2 tail units, 3 uA
xp3 A3M A2P T3 VSS sg13_lv_nmos w=2u l=0.5u $ gm/id near 20
xn3 A3P A2M T3 VSS sg13_lv_nmos w=2u l=0.5u $ matches xp3
xr3m VDD A3M VSS rppd w=0.5u l=385u $ 200 kohm, gain near 5
xr3p VDD A3P VSS rppd w=0.5u l=385u $ 200 kohm
xc3m A3M VSS cap_cmim w=21.5u l=21.5u $ 700 fF, the last pole sets the noise bandwidth, 2.0 to 2.7 MHz, for every stage; 1.05 pF bent the dark end of the transfer at slow_cold
xc3p A3P VSS cap_cmim w=21.5u l=21.5u $ 700 fF

* third-stage equalizer
* With the slow last pole, CMP rose after most auto-zero releases and, in half of the slow_cold
* matching samples, had not fallen again when the reset window opened, 40 cycles after the offset
* step. A3M and A3P are shorted while AZ is high, so the third stage leaves every auto-zero from
* balance.
xeq A3M AZB A3P VDD sg13_lv_pmos w=1u l=0.13u $ a few kohm, settles 0.7 pF in a few ns
xew A3M AZB VDD VDD sg13_lv_pmos w=0.3u l=1u $ about 2 uA through xeq holds A3M 1.5 mV over A3P, off the output stage's trip point, where the operating point failed at two crossed corners
xain AZB AZ VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ logic drive
xaip AZB AZ VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ logic drive

* output stage to CMOS levels
xt4 T4 VBC TS VSS sg13_lv_nmos w=2u l=1u $ 2 tail units, 3 uA
xp4 D4 A3P T4 VSS sg13_lv_nmos w=2u l=0.5u $ gain near 30 with xm4b
xn4 O4 A3M T4 VSS sg13_lv_nmos w=2u l=0.5u $ matches xp4
xm4a D4 D4 VDD VDD sg13_lv_pmos w=2u l=0.5u $ mirror, vsg near 0.4 V
xm4b O4 D4 VDD VDD sg13_lv_pmos w=2u l=0.5u $ matches xm4a
* with the tails off, O4 is held high, so that neither the mirror nor the pair carries current
xoff O4 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ switch only

* level shift and buffer
* O4 swings only down to the pair's tail, near 0.6 V at fast_hot, which is too close to an
* inverter's threshold. A pmos common-source stage trips near VDD - 0.4 V instead.
xcsp OC O4 VDD VDD sg13_lv_pmos w=1u l=0.5u $ trips near vsg 0.4 V, well inside the O4 swing
xcsn OC VBC TS VSS sg13_lv_nmos w=1u l=1u $ one tail unit, 1.5 uA pull-down
xoffc OC EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ holds OUT low while the tails are off

* output NOR with AZ
* During each auto-zero X and Y are tied and the comparator sits at its threshold. OUT toggled there
* by itself, and its level when AZ opened set a kick onto X that changed from one input level to the
* next, so OUT is held low while AZ is high.
xb2n OUT OC VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ drives the synchronizer flop and the stop latch
xb2a OUT AZ VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ holds OUT low during auto-zero
xb2q OQ AZ VDD VDD sg13_lv_pmos w=2.4u l=0.13u $ in series with xb2p, both twice the former 1.2 um pull-up
xb2p OUT OC OQ VDD sg13_lv_pmos w=2.4u l=0.13u $ drives the synchronizer flop and the stop latch
.ends
