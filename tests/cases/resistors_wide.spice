* two wide string resistors, one by model name and one by width
.subckt string A B C VSS
XR1 A B VSS sky130_fd_pr__res_high_po_1p41 L=10 mult=1 m=1
XR2 B C VSS sky130_fd_pr__res_high_po W=2.85
+ L=10 mult=1 m=1
.ends
