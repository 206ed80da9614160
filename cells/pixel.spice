.subckt pixel COL RSTB SEL PD VDDH VSS
xmr PD RSTB VDDH VDDH sg13_hv_pmos w=0.3u l=1u $ hard reset; l = 1 um cuts its leakage into PD at fast_hot by 8x
xmf VDDH PD M VSS sg13_hv_nmos w=2u l=0.45u $ follower near gm/id 15 at 5 uA for line settling
xms M SEL COL VSS sg13_hv_nmos w=2u l=0.45u $ row select as wide as the follower, small drop at the top of the range
.ends
