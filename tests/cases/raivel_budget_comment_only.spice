* Raivel analog top level, monitor and comparator only
.subckt raivel VDD VSS VCSS VREF IBIAS RST SAMPLE CMP_EN CLK CMP

* VHOLD comes from the droop monitor

* anodic stop comparator
Xcmp VDD VSS CLK CMP_EN VOUT VHOLD CMP comparator

.ends raivel
