.subckt column COL IREF EN SAM AZ OFS DIS CLR CMP VDD VDDH VSS

* 3.3 V drivers
xlsen EN ENH ENHB VDD VDDH VSS level_shifter
xlssam SAM SAMH SAMHB VDD VDDH VSS level_shifter

* column side
xsink COL ICOL ENH ENHB SAMHB VDDH VSS column_sink
xsw COL CSB SAMH SAMHB VDDH VSS sample_switch

* converter
xcore CSB IREF ICOL EN AZ OFS DIS CLR CMP VDD VSS core

* wire estimates
cwcol COL VSS 20f
cwcsb CSB VSS 20f
cwicol ICOL VSS 15f
cwenh ENH VSS 10f
cwenhb ENHB VSS 10f
cwsamh SAMH VSS 5f
cwsamhb SAMHB VSS 5f
.ends
