.subckt pixel COL RSTB SEL PD VDDH VSS
xmr PD RSTB VDDH VDDH sg13_hv_pmos w=0.3u l=0.6u $ hard reset; 0.6 um keeps the feedthrough near 0.1 V and the leakage near 0.7 mV/us at fast_hot
xmf VDDH PD M VSS sg13_hv_nmos w=0.7u l=1u $ 1 um raises vth by 0.2 V over 0.45 um, so the select stays in triode at the reset level
xms COL SEL M VSS sg13_hv_nmos w=8u l=0.45u ng=2 $ wide and short for the least vgs below VDDH; COL on the shared middle diffusion
.ends
