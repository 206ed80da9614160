.subckt comparator INP INN OUT VBC EN VDD VSS
.ends
