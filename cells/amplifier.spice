.subckt amplifier CSB X XAZ Y AZ OFS CLR VBN VCN EN VDD VSS

* common-source stage, cascoded load
* X sits off its auto-zero level by Y's swing over the gain. The sampled plate holds whatever X is at
* the column hold, so a gain that changed with Y bowed the signal conversion; the cascode and the
* 1 um input device keep the gain near 150 to 300 over the whole swing.
xmp Y X VDD VDD sg13_lv_pmos w=64u l=1u ng=8 $ gm/id near 25 at 5 uA; 1 um for its output resistance near VDD - vsg
xmnc Y VCN YN VSS sg13_lv_nmos w=24u l=0.5u ng=2 $ cascode, weak inversion; leaves Y 0.07 V of room at the lowest output at slow_cold
xmn YN VBN NS VSS sg13_lv_nmos w=16u l=2u ng=2 $ 0.9 x the diode at a lower vds, about 5.5 uA; vds near 0.12 V under VCN

* In power-down the load leaked 120 nA at fast_hot with Y at VDD; the series switch
* stacks it off.
xmns NS EN VSS VSS sg13_lv_nmos w=4u l=0.13u $ switch only, 2 mV at 5 uA

* sampling capacitor, 12 units
xcs1 X CSB cap_cmim w=9.07u l=9.07u $ 125 fF unit
xcs2 X CSB cap_cmim w=9.07u l=9.07u $ 125 fF unit
xcs3 X CSB cap_cmim w=9.07u l=9.07u $ 125 fF unit
xcs4 X CSB cap_cmim w=9.07u l=9.07u $ 125 fF unit
xcs5 X CSB cap_cmim w=9.07u l=9.07u $ 125 fF unit
xcs6 X CSB cap_cmim w=9.07u l=9.07u $ 125 fF unit
xcs7 X CSB cap_cmim w=9.07u l=9.07u $ 125 fF unit
xcs8 X CSB cap_cmim w=9.07u l=9.07u $ 125 fF unit
xcs9 X CSB cap_cmim w=9.07u l=9.07u $ 125 fF unit
xcs10 X CSB cap_cmim w=9.07u l=9.07u $ 125 fF unit
xcs11 X CSB cap_cmim w=9.07u l=9.07u $ 125 fF unit
xcs12 X CSB cap_cmim w=9.07u l=9.07u $ 125 fF unit

* feedback capacitor, 24 units
xcf1 X Y cap_cmim w=9.07u l=9.07u $ 125 fF unit
xcf2 X Y cap_cmim w=9.07u l=9.07u $ 125 fF unit
xcf3 X Y cap_cmim w=9.07u l=9.07u $ 125 fF unit
xcf4 X Y cap_cmim w=9.07u l=9.07u $ 125 fF unit
xcf5 X Y cap_cmim w=9.07u l=9.07u $ 125 fF unit
xcf6 X Y cap_cmim w=9.07u l=9.07u $ 125 fF unit
xcf7 X Y cap_cmim w=9.07u l=9.07u $ 125 fF unit
xcf8 X Y cap_cmim w=9.07u l=9.07u $ 125 fF unit
xcf9 X Y cap_cmim w=9.07u l=9.07u $ 125 fF unit
xcf10 X Y cap_cmim w=9.07u l=9.07u $ 125 fF unit
xcf11 X Y cap_cmim w=9.07u l=9.07u $ 125 fF unit
xcf12 X Y cap_cmim w=9.07u l=9.07u $ 125 fF unit
xcf13 X Y cap_cmim w=9.07u l=9.07u $ 125 fF unit
xcf14 X Y cap_cmim w=9.07u l=9.07u $ 125 fF unit
xcf15 X Y cap_cmim w=9.07u l=9.07u $ 125 fF unit
xcf16 X Y cap_cmim w=9.07u l=9.07u $ 125 fF unit
xcf17 X Y cap_cmim w=9.07u l=9.07u $ 125 fF unit
xcf18 X Y cap_cmim w=9.07u l=9.07u $ 125 fF unit
xcf19 X Y cap_cmim w=9.07u l=9.07u $ 125 fF unit
xcf20 X Y cap_cmim w=9.07u l=9.07u $ 125 fF unit
xcf21 X Y cap_cmim w=9.07u l=9.07u $ 125 fF unit
xcf22 X Y cap_cmim w=9.07u l=9.07u $ 125 fF unit
xcf23 X Y cap_cmim w=9.07u l=9.07u $ 125 fF unit
xcf24 X Y cap_cmim w=9.07u l=9.07u $ 125 fF unit

* offset step, one unit driven from VSS to VDD
xco X OFSQ cap_cmim w=9.07u l=9.07u $ 125 fF unit
xo1n OFSN OFS VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ logic drive
xo1p OFSN OFS VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ logic drive
xo2n OFSQ OFSN VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ settles 125 fF in well under 1 ns
xo2p OFSQ OFSN VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ settles 125 fF in well under 1 ns

* auto-zero switch
* Its X side is a port of its own, tied to X in the core, so that a testbench can read the charge
* that the switch leaves on X through a 0 V source.
xazn XAZ AZ Y VSS sg13_lv_nmos w=4u l=0.13u $ both halves near 0.45 V of drive at slow_cold, switch pole well above the loop crossover
xazp XAZ AZB Y VDD sg13_lv_pmos w=8u l=0.13u $ twice xazn for the weaker pmos
xa1n AZB AZ VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ drives the switch gate
xa1p AZB AZ VDD VDD sg13_lv_pmos w=1u l=0.13u $ drives the switch gate

* output load
xcy Y VSS cap_cmim w=60.5u l=60.5u $ 5.5 pF keeps both loops crossing below the Cf zero at gm/Cf

* output clear
* The pull-down is driven by X, so it is strong while the column pushes X up and nearly lets go
* near the auto-zero level. A plain switch to VSS overrode the input device at 222 uA and left X
* 0.28 V low, which kicked the column line at the release.
xclr Y CLR YC VSS sg13_lv_nmos w=0.6u l=0.13u $ switch only
xclx YC X VSS VSS sg13_lv_nmos w=2u l=1u $ balances the input device at 23 to 85 uA, 77 to 205 mV below the auto-zero level
.ends
