* Raivel analog top level

* VSS_SINK returns the stimulus current apart from VSS, so that the ground of
* C_H and the comparator carries no sink current (VSS_SINK is the sink array's own ground)
.subckt raivel VDD VSS VSS_SINK VCS VCSS VREF EA EB
+ TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]
+ EN B[5] B[4] B[3] B[2] B[1] B[0]
+ CATH ANOD SHORT RST SAMPLE CMP_EN CLK CMP

* reference and trim
Xref VDD VSS EN VREF TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] IREF ICASC IBIAS ref

* current sink
Xsink VDD VSS_SINK EN B[5] B[4] B[3] B[2] B[1] B[0] IREF ICASC SINK sink_array

* electrode bridge and short
Xbridge VCS VDD VSS CATH ANOD SHORT EA EB SINK hbridge

* droop monitor and hold
Xmon VDD VSS EN VCSS VREF IBIAS RST SAMPLE VOUT VHOLD monitor

* anodic stop comparator
Xcmp VDD VSS CLK CMP_EN VOUT VHOLD CMP comparator

.ends raivel
