.subckt amplifier CSB X Y AZ OFS CLR VBN VDD VSS
.ends
