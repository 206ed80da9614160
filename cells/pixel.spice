.subckt pixel COL RSTB SEL PD VDDH VSS
.ends
