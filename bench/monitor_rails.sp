Raivel monitor_rails: voltage across the two C_IN halves while the rails ramp up and collapse in every order

* Rails ramp in 10 us from 0 V. The cases follow each other, so each one starts
* from the charge that the one before left on CMID:
*   a    0-80 us   VDD first, then VCSS, then a pulse (EN high, RST released)
*   b   80-140 us  VDD collapses with VCSS charged, then ramps back
*   c  140-180 us  VCSS collapses with VDD up, then ramps back
*   d  180-220 us  both collapse and ramp together
*   e  220-290 us  both lost, VCSS ramps first with VDD still off, then VDD
*   f  290-360 us  VDD collapses in the middle of a pulse, then ramps back
Vdd vdd 0 pwl(0 0 10u {vdd} 80u {vdd} 90u 0 120u 0 130u {vdd} 180u {vdd} 190u 0 200u 0 210u {vdd}
+ 220u {vdd} 230u 0 270u 0 280u {vdd} 300u {vdd} 310u 0 330u 0 340u {vdd} 360u {vdd})
Vcs cssrc 0 pwl(0 0 20u 0 30u {vcs} 140u {vcs} 150u 0 160u 0 170u {vcs} 180u {vcs} 190u 0 200u 0 210u {vcs}
+ 230u {vcs} 240u 0 250u 0 260u {vcs} 360u {vcs})
Rsense cssrc vcss 100
Vrefsrc vrefsrc 0 0.6
Rref vrefsrc vref 1k
Ibias vdd ibias 10u

* controls through buffers on the core rail, so they collapse with it
Venable ensrc 0 pwl(0 0 40u 0 40.01u {vdd} 70u {vdd} 70.01u 0 290u 0 290.01u {vdd} 320u {vdd} 320.01u 0)
Vrst rstsrc 0 pwl(0 {vdd} 45u {vdd} 45.01u 0 65u 0 65.01u {vdd} 295u {vdd} 295.01u 0 320u 0 320.01u {vdd})
Xen ensrc 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xrst rstsrc 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2

* monitor with its comparator idle
Xmon vdd 0 en vcss vref ibias rst 0 vout vhold monitor
Xcmp vdd 0 0 0 vout vhold cmp comparator

* every rail starts at 0 V, and C_IN's mid node, which has no DC path, starts
* with no charge
.ic v(xmon.cmid)=0

.control
save v(vdd) v(vcss) v(xmon.cmid) v(xmon.inm)
tran 20n 360u 0 200n
let cin_a = abs(v(vcss) - v(xmon.cmid))
let cin_b = abs(v(xmon.cmid) - v(xmon.inm))
let cin = cin_a * (cin_a ge cin_b) + cin_b * (cin_a lt cin_b)
meas tran cin_a_max_v max cin_a
meas tran cin_b_max_v max cin_b
meas tran case_a_v max cin from=0 to=80u
meas tran case_b_v max cin from=80u to=140u
meas tran case_c_v max cin from=140u to=180u
meas tran case_d_v max cin from=180u to=220u
meas tran case_e_v max cin from=220u to=290u
meas tran case_f_v max cin from=290u to=360u
meas tran cin_max_v max cin
meas tran cmid_min_v min v(xmon.cmid)
meas tran cmid_max_v max v(xmon.cmid)
.endc
