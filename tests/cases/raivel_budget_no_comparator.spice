* Raivel analog top level, monitor and comparator only
.subckt raivel VDD VSS VCSS VREF IBIAS RST SAMPLE CMP_EN CLK CMP

* droop monitor and hold
Xmon VDD VSS EN VCSS VREF IBIAS RST SAMPLE VOUT VHOLD monitor

* anodic stop comparator

.ends raivel
