.subckt level_shifter IN OUT OUTB VDD VDDH VSS
.ends
