.subckt pixel COL RSTB SEL PD VDDH VSS
xmr PD RSTB VDDH VDDH sg13_hv_pmos w=0.3u l=0.6u $ hard reset; 0.6 um holds the feedthrough near 0.1 V and the leakage near 0.7 mV/us at fast_hot
xmf VDDH PD M VSS sg13_hv_nmos w=0.8u l=0.8u $ 0.8 um raises vth about 0.2 V over 0.45 um at the same gm/id, so the select stays in triode at the reset level
xms COL SEL M VSS sg13_hv_nmos w=12u l=0.45u ng=4 $ wide and short for the least vgs below VDDH; COL on the two inner diffusions
.ends
