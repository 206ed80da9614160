.subckt sample_switch COL CSB SAMH SAMHB VDDH VSS
.ends
