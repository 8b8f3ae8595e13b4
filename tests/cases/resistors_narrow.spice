* one wide and one narrow string resistor
.subckt string A B C VSS
XR1 A B VSS sky130_fd_pr__res_high_po W=1.41 L=10 mult=1 m=1
XR2 B C VSS sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
.ends
