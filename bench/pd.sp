* Raivel power-down current from both rails, and MiM stress with and without the core rail

* macro supplies, measured apart from the logic supply
* the core rail is lost at 40 us while C_S stays charged
Vdd vdd_src 0 pwl(0 {vdd} 40u {vdd} 50u 0)
Vdd_meas vdd_src vdd 0
Vdig vdig 0 pwl(0 {vdd} 40u {vdd} 50u 0)
Vcs vcs_src 0 {vcs}
Vvcs_meas vcs_src vcs_pin 0
Rbond_force vcs_pin vcs 0.3
Rbond_sense vcs_pin vcss 0.3

* electrode, shorted while idle
Cdl eb ndl 500n
Rs ndl ea 2k

* idle controls through 100 ohm: short held, monitor in reset, clock running
Vhi hi 0 pwl(0 {vdd} 40u {vdd} 50u 0)
Vlo lo 0 0
Rs_en lo s_en 100
Rs_b5 lo s_b5 100
Rs_b4 lo s_b4 100
Rs_b3 lo s_b3 100
Rs_b2 lo s_b2 100
Rs_b1 lo s_b1 100
Rs_b0 lo s_b0 100
Rs_cath lo s_cath 100
Rs_anod lo s_anod 100
Rs_short hi s_short 100
Rs_rst hi s_rst 100
Rs_sample lo s_sample 100
Rs_cmp_en lo s_cmp_en 100

* the SoC clock keeps running at 1 MHz between pulses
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
save i(vdd_meas) i(vvcs_meas) v(vcss) v(xdut.xmon.cmid) v(xdut.xmon.inm) v(xdut.vout) v(xdut.vhold)
+ v(xdut.xref.cx) v(xdut.xref.cz)
tran 10n 80u
* twenty clock periods after 20 us of settling
meas tran i_vdd avg i(vdd_meas) from=20u to=40u
meas tran i_vcs avg i(vvcs_meas) from=20u to=40u
let i_pd_na = (abs(i_vdd) + abs(i_vcs)) * 1e9
let i_vdd_na = i_vdd * 1e9
let i_vcs_na = i_vcs * 1e9
print i_pd_na i_vdd_na i_vcs_na

* MiM stress powered down, then with the core rail gone
let mim_cin_a = abs(v(xdut.xmon.cmid) - v(vcss))
let mim_cin_b = abs(v(xdut.xmon.inm) - v(xdut.xmon.cmid))
let mim_cf = abs(v(xdut.xmon.inm) - v(xdut.vout))
let mim_ch = abs(v(xdut.vhold))
let mim_cm = abs(v(xdut.vout))
let mim_cc = abs(v(xdut.xref.cx) - v(xdut.xref.cz))
let mim_pd_v = 0
let mim_rail_off_v = 0
foreach cap mim_cin_a mim_cin_b mim_cf mim_ch mim_cm mim_cc
  meas tran peak_pd max $cap from=1u to=40u
  meas tran peak_off max $cap from=40u to=80u
  if peak_pd > mim_pd_v
    let mim_pd_v = peak_pd
  end
  if peak_off > mim_rail_off_v
    let mim_rail_off_v = peak_off
  end
  let peak_pd = 1e3
  let peak_off = 1e3
end
let mim_max_v = mim_pd_v
if mim_rail_off_v > mim_max_v
  let mim_max_v = mim_rail_off_v
end
print mim_pd_v mim_rail_off_v mim_max_v
.endc
.end
