.subckt logic_supply EN VDD VDDC VSS

* header gate drive
xmn ENB EN VSS VSS sg13_lv_nmos w=0.3u l=2u $ long and narrow: 4 nA of drain leakage at fast_hot with EN low (7 nA at 0.5/0.5 um); VDDC settles 11 ns after EN at slow_cold
xmp ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ holds the header gate at VDD in power-down

* header
xmh VDDC ENB VDD VDD sg13_lv_pmos w=40u l=0.3u ng=8 $ L of 0.3 um gives the least off current for its on resistance: 16 nA at fast_hot, 135 ohm at slow_cold
.ends
