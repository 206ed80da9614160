.subckt column_sink COL ICOL ENH ENHB VDDH VSS
.ends
