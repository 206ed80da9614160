* capacitors of a drawn core, as extraction writes them
.subckt core CSB IREF ICOL EN AZ OFS DIS CLR CMP VDD VSS
X0 x CSB cap_cmim l=9.07u w=9.07u
X1 x CSB cap_cmim l=9.07u w=9.07u
X2 x y cap_cmim l=9.07u w=9.07u
X3 x y cap_cmim l=9.07u w=9.07u
X4 x y cap_cmim l=9.07u w=9.07u
X5 x y cap_cmim l=9.07u w=9.07u
X6 x xamp_ofsq cap_cmim l=9.07u w=9.07u
X7 x x cap_cmim l=9.07u w=9.07u
X8 VSS VSS cap_cmim l=9.07u w=9.07u
X9 y VSS cap_cmim l=60.5u w=60.5u
X10 VDD OFS xamp_ofsn VDD sg13_lv_pmos w=0.6u l=0.13u
Cw0 CSB x 2e-15
Cw1 CSB y 7e-14
Cw2 CSB xamp_ofsq 2e-14
Cw3 VSS x 1e-13
Cw4 VSS CSB 5f
.ends
.subckt pixel COL RSTB SEL PD VDDH VSS
C1 COL VSS 1p
.ends
