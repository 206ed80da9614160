.subckt core CSB IREF ICOL EN AZ OFS DIS CLR CMP VDD VSS
xamp CSB X X Y AZ OFS CLR VBN VCN EN VDD VSS amplifier
xdis X DIS CMP VG VC1 VC2 VDD VSS discharge
xbias IREF EN VG VC1 VC2 VBN VCN VBC ICOL VDD VSS bias
xcmp Y X CMP VBC EN AZ VDD VSS comparator
.ends

.include amplifier.spice
.include discharge.spice
.include bias.spice
.include comparator.spice
