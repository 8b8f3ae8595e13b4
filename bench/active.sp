* Raivel active current, all blocks on as in the anodic phase with a 1 MHz strobe

* macro supplies, measured apart from the logic supply
Vdd vdd_src 0 {vdd}
Vdd_meas vdd_src vdd 0
Vdig vdig 0 {vdd}
Vcs vcs_src 0 {vcs}
Vvcs_meas vcs_src vcs_pin 0
Rbond_force vcs_pin vcs 0.3
Rbond_sense vcs_pin vcss 0.3

* real-time electrode, anodic current flows EA to EB inside the load
Cdl eb ndl 500n
Vel_meas ndl ndl_m 0
Rs ndl_m ea 2k

* controls through 100 ohm: from power-down, whose operating point converges on
* its own, into the anodic phase at 1 us with code 63 and trim 16
Vhi hi 0 {vdd}
Vlo lo 0 0
Von on 0 pwl(0 0 1u 0 1.002u {vdd})
Rs_en on s_en 100
Rs_b5 on s_b5 100
Rs_b4 on s_b4 100
Rs_b3 on s_b3 100
Rs_b2 on s_b2 100
Rs_b1 on s_b1 100
Rs_b0 on s_b0 100
Rs_cath lo s_cath 100
Rs_anod on s_anod 100
Rs_short lo s_short 100
Rs_rst lo s_rst 100
Rs_sample lo s_sample 100
Rs_cmp_en on s_cmp_en 100

* 1 MHz strobe with 2 ns edges from a 50 ohm source
Vclk clk_src 0 pulse(0 {vdd} 100n 2n 2n 498n 1u)
Rclk clk_src clk_pad 50

* macro and its rig
.include $ROOT/bench/macro.inc
.include $ROOT/spice/raivel.spice

* C_IN's mid node has no DC path (MiM plates only): the operating point takes
* half the voltage across C_IN, with EN low and the inverting node at VDD
.ic v(xdut.xmon.cmid)={(vcs+vdd)/2}

.control
set num_threads=1
save i(vdd_meas) i(vvcs_meas) i(vel_meas)
tran 5n 30u
* ten strobe periods after 20 us of settling
meas tran i_vdd avg i(vdd_meas) from=20u to=30u
meas tran i_vcs avg i(vvcs_meas) from=20u to=30u
meas tran i_stim avg i(vel_meas) from=20u to=30u
let i_active_ua = abs(i_vdd + i_vcs - abs(i_stim)) * 1e6
let i_vdd_ua = abs(i_vdd) * 1e6
let i_vcs_extra_ua = (abs(i_vcs) - abs(i_stim)) * 1e6
let i_stim_ua = abs(i_stim) * 1e6
print i_active_ua i_vdd_ua i_vcs_extra_ua i_stim_ua
.endc
.end
