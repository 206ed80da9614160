.subckt bias IREF EN VG VC1 VC2 VBN VBC ICOL VDD VSS
.ends
