.subckt discharge X DIS VG VC1 VC2 VDD VSS
.ends
