* Raivel analog top level, monitor and comparator only
.subckt raivel VDD VSS VCSS VREF IBIAS RST SAMPLE CMP_EN CLK CMP

* droop monitor and hold

* anodic stop comparator
Xcmp VDD VSS CLK CMP_EN VOUT VHOLD CMP comparator

.ends raivel
