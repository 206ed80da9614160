.subckt core CSB IREF ICOL EN AZ OFS DIS CLR CMP VDD VSS
xamp CSB X Y AZ OFS CLR VBN VDD VSS amplifier
xdis X DIS VG VC1 VC2 VDD VSS discharge
xbias IREF EN VG VC1 VC2 VBN VBC ICOL VDD VSS bias
xcmp Y X CMP VBC EN VDD VSS comparator

* wire estimates
cwx X VSS 40f
cwy Y VSS 30f
cwcsb CSB VSS 30f
cwvg VG VSS 20f
cwvc1 VC1 VSS 10f
cwvc2 VC2 VSS 10f
cwvbn VBN VSS 20f
cwvbc VBC VSS 20f
cwiref IREF VSS 10f
cwcmp CMP VSS 5f
.ends

.include amplifier.spice
.include discharge.spice
.include bias.spice
.include comparator.spice
