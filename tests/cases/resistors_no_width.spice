* a resistor whose width is missing
.subckt string A B VSS
XR1 A B VSS sky130_fd_pr__res_high_po L=10 mult=1 m=1
.ends
