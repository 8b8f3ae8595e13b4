* Raivel whole circuit, two biphasic pulses at full scale, the second judged

* XSPICE devices would cut trtol to 1 and double the run time. The StrongARM
* needs trtol 7 and a reltol of 2e-4 or less: at 5e-4, or with trtol 12,
* Newton settles its latch the wrong way round even with 480 mV at its
* inputs. The floating hold node keeps its charge through the strobes only
* with vntol at 1 nV: at the default 1 uV the held value drifted 3.9 mV
* over the hold at reltol 2e-4 and still 0.4 mV at 5e-6 (design notes).
* abstol is 1 pA, which the VCS current read across its bond wire and a
* ref without its loop probe allow.
.option xtrtol=7 reltol=2e-4 abstol=1e-12 vntol=1e-9 klu

* supplies, logic on its own rail
Vdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 0.5
Cvdd vdd 0 100n
Vdig vdig_src 0 {vdd}
Rdig vdig_src vdig 0.5
Cdig vdig 0 100n

* storage capacitor with the voltage coefficient that the datasheet allows:
* C(V) = C0 (1 + k (V - 4.5 V)), k = -4%/V, as C0 and the charge of its
* coefficient part, C0 k (V - 4.5 V)^2 / 2. A source that adds k (V - 4.5 V)
* times C0's current works as well on paper, but the 0 V ammeter it needs puts
* C0's current among the unknowns, and runs then aborted with "timestep too
* small". ESR and bond wires; VCSS taps the capacitor apart from the force path.
* scale 1 is the pulse scaled by ten (10 MHz clock), scale 10 is real time
.param scale=1 twake=200
.param tclk={100n * scale}
.csparam tclk={tclk}
.param cs_nominal={0.1u * scale} cs_coefficient=-0.04
.csparam cs_nominal={cs_nominal}
.csparam cs_coefficient={cs_coefficient}
Cs cs 0 {cs_nominal}
Bcs_coefficient cs 0 i = ddt(0.5 * cs_nominal * cs_coefficient * (v(cs) - 4.5) * (v(cs) - 4.5))
* The VCS current is read across its bond wire: a 0 V ammeter there carries
* only gate current in the interphase and holds abstol at 0.1 nA.
.param rbond=0.3
.csparam rbond={rbond}
Resr cs cs_force 0.05
Rbond_force cs_force vcs {rbond}
Rbond_sense cs vcss {rbond}

* bench charger, cut by CHG_EN through a 200 ns delay. The sequencer's outputs
* are all low at the operating point, so the charger is also held on for the
* first five clock periods. C_S then starts at VCS instead of wherever leakage
* leaves it, and the charger does not slam it up at the first step.
Vcharger charger 0 {vcs}
Rcharger charger charger_sw 5
Scharger charger_sw cs charge_on 0 charger_switch
.model charger_switch sw vt={vdd/2} vh=0.05 ron=1 roff=1e10
Rcharge_delay chg_en charge_ctl 10k
Ccharge_delay charge_ctl 0 20p
Vpower_on power_on 0 pwl(0 {vdd} {4 * tclk} {vdd} {5 * tclk} 0)
Bcharge_on charge_on 0 v = max(v(charge_ctl), v(power_on))

* electrode: EB - C_DL - R_S - EA
.param rs=2k cdl={50n * scale}
* R_S for the control section, which reads the electrode current through it
.csparam rs_ohm={rs}
.csparam cdl_farad={cdl}
Cdl eb ndl {cdl}
Rs ndl ea {rs}

* clock with 2 ns edges from a 50 ohm source
Vclk clk_src 0 pulse(0 {vdd} {20n * scale} 2n 2n {50n * scale - 2n} {100n * scale})
Rclk clk_src clk_pad 50

* SoC controls: reset released after 5 cycles, FIRE after 20 and, 50 cycles
* after the first short has ended, again (46 us scaled). A reset pulse at
* t_reset and a third FIRE at t_refire (after the second FIRE) serve the
* variations; by default both come after the run.
* The first pulse only sets up the state that the second one meets (the
* comparator latch left high by a trip, C_S recharged, the electrode shorted),
* so it runs TCATH = tcath1 = 40 cycles after half the wake-up wait; the
* judged second pulse runs TCATH = 350. The run ends 40 cycles into the
* second short, which leaves room for the edge current window after it.
.param tcath1=40 tcath2=350 twake1={floor(twake / 2)}
.param t_fire1={20 * tclk} t_fire2={t_fire1 + (twake1 + 2 * tcath1 + 260) * tclk}
.param t_stop={t_fire2 + (twake + 2 * tcath2 + 150) * tclk}
.csparam t_stop={t_stop}
.param t_reset=1 t_refire=1
Vrst rst_src 0 pwl(0 0 {5 * tclk} 0 {5 * tclk + 2n} {vdd} {t_reset} {vdd} {t_reset+2n} 0
+ {t_reset + 10 * tclk} 0 {t_reset + 10 * tclk + 2n} {vdd})
Rrst rst_src rst_pad 100
Vfire fire_src 0 pwl(0 0 {t_fire1} 0 {t_fire1 + 2n} {vdd} {t_fire1 + 10 * tclk} {vdd} {t_fire1 + 10 * tclk + 2n} 0
+ {t_fire2} 0 {t_fire2 + 2n} {vdd} {t_fire2 + 10 * tclk} {vdd} {t_fire2 + 10 * tclk + 2n} 0
+ {t_refire} 0 {t_refire+2n} {vdd} {t_refire + 10 * tclk} {vdd} {t_refire + 10 * tclk + 2n} 0)
Rfire fire_src fire_pad 100

* settings: CODE from the parameter code (63 by default); TWAKE (200 cycles
* scaled, 20 in real time), TCATH and TSKIP take their first pulse's values
* until 20 cycles after the first FIRE, which latches them
.param code=63
* logic levels; the rig (macro.inc) sets TRIM from them too
Vhi hi 0 {vdd}
Vlo lo 0 0
* bit k of n as a logic level
.func tbit(n, k) {vdd * (floor(n / pow(2, k)) - 2 * floor(n / pow(2, k + 1)))}
.param t_tcath={t_fire1 + 20 * tclk}
Vtcath8 t8 0 pwl(0 {tbit(tcath1, 8)} {t_tcath} {tbit(tcath1, 8)} {t_tcath + 2n} {tbit(tcath2, 8)})
Vtcath7 t7 0 pwl(0 {tbit(tcath1, 7)} {t_tcath} {tbit(tcath1, 7)} {t_tcath + 2n} {tbit(tcath2, 7)})
Vtcath6 t6 0 pwl(0 {tbit(tcath1, 6)} {t_tcath} {tbit(tcath1, 6)} {t_tcath + 2n} {tbit(tcath2, 6)})
Vtcath5 t5 0 pwl(0 {tbit(tcath1, 5)} {t_tcath} {tbit(tcath1, 5)} {t_tcath + 2n} {tbit(tcath2, 5)})
Vtcath4 t4 0 pwl(0 {tbit(tcath1, 4)} {t_tcath} {tbit(tcath1, 4)} {t_tcath + 2n} {tbit(tcath2, 4)})
Vtcath3 t3 0 pwl(0 {tbit(tcath1, 3)} {t_tcath} {tbit(tcath1, 3)} {t_tcath + 2n} {tbit(tcath2, 3)})
Vtcath2 t2 0 pwl(0 {tbit(tcath1, 2)} {t_tcath} {tbit(tcath1, 2)} {t_tcath + 2n} {tbit(tcath2, 2)})
Vtcath1 t1 0 pwl(0 {tbit(tcath1, 1)} {t_tcath} {tbit(tcath1, 1)} {t_tcath + 2n} {tbit(tcath2, 1)})
Vtcath0 t0 0 pwl(0 {tbit(tcath1, 0)} {t_tcath} {tbit(tcath1, 0)} {t_tcath + 2n} {tbit(tcath2, 0)})
Vcode5 c5 0 {tbit(code, 5)}
Vcode4 c4 0 {tbit(code, 4)}
Vcode3 c3 0 {tbit(code, 3)}
Vcode2 c2 0 {tbit(code, 2)}
Vcode1 c1 0 {tbit(code, 1)}
Vcode0 c0 0 {tbit(code, 0)}
Vwake7 w7 0 pwl(0 {tbit(twake1, 7)} {t_tcath} {tbit(twake1, 7)} {t_tcath + 2n} {tbit(twake, 7)})
Vwake6 w6 0 pwl(0 {tbit(twake1, 6)} {t_tcath} {tbit(twake1, 6)} {t_tcath + 2n} {tbit(twake, 6)})
Vwake5 w5 0 pwl(0 {tbit(twake1, 5)} {t_tcath} {tbit(twake1, 5)} {t_tcath + 2n} {tbit(twake, 5)})
Vwake4 w4 0 pwl(0 {tbit(twake1, 4)} {t_tcath} {tbit(twake1, 4)} {t_tcath + 2n} {tbit(twake, 4)})
Vwake3 w3 0 pwl(0 {tbit(twake1, 3)} {t_tcath} {tbit(twake1, 3)} {t_tcath + 2n} {tbit(twake, 3)})
Vwake2 w2 0 pwl(0 {tbit(twake1, 2)} {t_tcath} {tbit(twake1, 2)} {t_tcath + 2n} {tbit(twake, 2)})
Vwake1 w1 0 pwl(0 {tbit(twake1, 1)} {t_tcath} {tbit(twake1, 1)} {t_tcath + 2n} {tbit(twake, 1)})
Vwake0 w0 0 pwl(0 {tbit(twake1, 0)} {t_tcath} {tbit(twake1, 0)} {t_tcath + 2n} {tbit(twake, 0)})

* TSKIP as the datasheet sets it for C_S's coefficient,
* round(|k| x 11.1 uA x T_CLK / C_S x CODE x TCATH^2), for each pulse
.func tskip_for(tcath) {max(0, floor(-cs_coefficient * 700u / 63 * tclk / cs_nominal * code * tcath * tcath + 0.5))}
.param tskip1={tskip_for(tcath1)} tskip2={tskip_for(tcath2)}
.csparam tskip={tskip2}
Vskip4 k4 0 pwl(0 {tbit(tskip1, 4)} {t_tcath} {tbit(tskip1, 4)} {t_tcath + 2n} {tbit(tskip2, 4)})
Vskip3 k3 0 pwl(0 {tbit(tskip1, 3)} {t_tcath} {tbit(tskip1, 3)} {t_tcath + 2n} {tbit(tskip2, 3)})
Vskip2 k2 0 pwl(0 {tbit(tskip1, 2)} {t_tcath} {tbit(tskip1, 2)} {t_tcath + 2n} {tbit(tskip2, 2)})
Vskip1 k1 0 pwl(0 {tbit(tskip1, 1)} {t_tcath} {tbit(tskip1, 1)} {t_tcath + 2n} {tbit(tskip2, 1)})
Vskip0 k0 0 pwl(0 {tbit(tskip1, 0)} {t_tcath} {tbit(tskip1, 0)} {t_tcath + 2n} {tbit(tskip2, 0)})

* sequencer in Icarus
aclk_in [clk_pad rst_pad fire_pad] [d_clk d_rst_n d_fire] logic_in
acmp_in [cmp] [d_cmp] logic_in
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
aset_in [c5 c4 c3 c2 c1 c0 t8 t7 t6 t5 t4 t3 t2 t1 t0 w7 w6 w5 w4 w3 w2 w1 w0 k4 k3 k2 k1 k0]
+ [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_k4 d_k3 d_k2 d_k1 d_k0] logic_in
aseq [d_clk d_rst_n d_fire d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_k4 d_k3 d_k2 d_k1 d_k0 d_cmp]
+ [d_en d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_cath d_anod d_short d_rst d_sample d_cmp_en
+ d_chg_en d_busy d_tout d_early_trip] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/raivel_seq.vvp"]
aseq_out [d_en d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_cath d_anod d_short d_rst d_sample d_cmp_en
+ d_chg_en d_busy d_tout]
+ [s_en s_b5 s_b4 s_b3 s_b2 s_b1 s_b0 s_cath s_anod s_short s_rst s_sample s_cmp_en
+ chg_en busy tout] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=200p t_fall=200p

* macro and its rig
.include $ROOT/bench/macro.inc
.include $ROOT/spice/raivel.spice

* C_IN's mid node has no DC path (MiM plates only): the operating point takes
* half the voltage across C_IN, with EN low and the inverting node at VDD
.ic v(xdut.xmon.cmid)={(vcs+vdd)/2}

.control
set num_threads=1
save v(vdd_src) v(ea) v(eb) v(ndl) v(cath) v(anod) v(short) v(vcs) v(cs) v(cs_force)
+ v(xdut.vout) v(xdut.vhold) v(cmp) v(tout) v(sample) v(mon_rst) v(clk) v(vcss) v(xdut.xmon.cmid)
+ v(xdut.xmon.inm) v(xdut.xref.cx) v(xdut.xref.cz)
* At most 50 ns a step at either scale. Longer steps after a clock edge let
* Newton flip the comparator's output latch for a few ns (design notes),
* which the direct stop would pass to ANOD; 50 ns is the default step of the
* scaled deck.
let tstep = 0.5 * tclk
tran $&tstep $&t_stop 0 50n

let vdl = v(ndl) - v(eb)
let i_el = (v(ndl) - v(ea)) / rs_ohm
let i_vcs = abs(v(cs_force) - v(vcs)) / rbond
let vth = 0.5 * v(vdd_src)[0]
let td_edge = 10 * tclk

* phase edges of both pulses, from the buffered controls
meas tran t_c1 when v(cath)=$&vth td=$&td_edge rise=1
meas tran t_a1 when v(anod)=$&vth td=$&td_edge rise=1
meas tran t_s1 when v(short)=$&vth td=$&td_edge rise=1
meas tran t_o2 when v(short)=$&vth td=$&td_edge fall=2
meas tran t_c2 when v(cath)=$&vth td=$&td_edge rise=2
meas tran t_cf2 when v(cath)=$&vth td=$&td_edge fall=2
meas tran t_a2 when v(anod)=$&vth td=$&td_edge rise=2
meas tran t_af2 when v(anod)=$&vth td=$&td_edge fall=2
meas tran t_s2 when v(short)=$&vth td=$&td_edge rise=2

* C_DL before each cathodic phase and before each short
let t_end1 = t_s1 - 10n
let t_end2 = t_s2 - 10n
meas tran vdl_c1 find vdl at=$&t_c1
meas tran vdl_e1 find vdl at=$&t_end1
meas tran vdl_c2 find vdl at=$&t_c2
meas tran vdl_e2 find vdl at=$&t_end2

* charge of each phase of the second pulse
meas tran i_cath avg i_el from=$&t_c2 to=$&t_cf2
meas tran q_cath integ i_el from=$&t_c2 to=$&t_a2
meas tran q_anod integ i_el from=$&t_a2 to=$&t_end2

* decision to bridge off, in clock cycles: the last CMP rise (the decision
* that ends the anodic phase) to the electrode current falling through half
* its cathodic value
let i_abs = abs(i_el)
let i_half = 0.5 * abs(i_cath)
meas tran t_trip when v(cmp)=$&vth td=$&t_a2 rise=last
meas tran t_bridge_off when i_abs=$&i_half td=$&t_trip fall=1

* the deciding strobe: the last CLK rise at the comparator before it
meas tran t_strobe when v(clk)=$&vth rise=last from=$&t_a2 to=$&t_trip

* hold droop from the end of the sample to just before the strobe that
* trips. The decision itself kicks VHOLD once it has been taken.
meas tran t_sample_off when v(sample)=$&vth td=$&td_edge fall=2
let t_hold_start = t_sample_off + tclk
let t_hold_end = t_trip - 0.3 * tclk
meas tran vhold_start find v(xdut.vhold) at=$&t_hold_start
meas tran vhold_end find v(xdut.vhold) at=$&t_hold_end

* Residual budget, in strobes of the cathodic current. The monitor counts
* the cathodic droop from its release (TSKIP + 0.5 cycles into the phase)
* to the sample, and the anodic droop from its release (a cycle before the
* bridge turns on) to VOUT crossing VHOLD. C_S's own charge over each window
* comes from its C(V) law at the plate node cs, so the windows split the
* anodic excess exactly into the lines below.
meas tran t_release_c when v(mon_rst)=$&vth td=$&t_c2 fall=1
meas tran t_release_a when v(mon_rst)=$&vth td=$&t_sample_off fall=1
meas tran q_skip integ i_el from=$&t_c2 to=$&t_release_c
meas tran q_window_c integ i_el from=$&t_release_c to=$&t_sample_off
meas tran q_to_strobe integ i_el from=$&t_a2 to=$&t_strobe
meas tran vcs_release_c find v(cs) at=$&t_release_c
meas tran vcs_sample find v(cs) at=$&t_sample_off
meas tran vcs_release_a find v(cs) at=$&t_release_a

* VOUT's crossing of VHOLD, interpolated from their gap at the two quiet
* instants (0.7 cycle after a strobe) before the deciding strobe. A strobe
* kicks both nodes for a few ns, and a kick near the crossing can carry VOUT
* across VHOLD and back, so the waveforms' own crossing is not used.
let t_quiet1 = t_strobe - 0.3 * tclk
let t_quiet0 = t_quiet1 - tclk
let t_quiet20 = t_quiet1 - 20 * tclk
meas tran vout_quiet1 find v(xdut.vout) at=$&t_quiet1
meas tran vhold_quiet1 find v(xdut.vhold) at=$&t_quiet1
meas tran vout_quiet0 find v(xdut.vout) at=$&t_quiet0
meas tran vhold_quiet0 find v(xdut.vhold) at=$&t_quiet0
meas tran vout_quiet20 find v(xdut.vout) at=$&t_quiet20
let gap1 = vout_quiet1 - vhold_quiet1
let gap0 = vout_quiet0 - vhold_quiet0
let crossing_found = 0
if gap1 > gap0
  let t_cross = t_quiet1 - gap1 / (gap1 - gap0) * tclk
  if t_cross > t_quiet0 - tclk
    if t_cross < t_strobe + tclk
      let crossing_found = 1
    end
  end
end
if crossing_found
  meas tran q_window_a integ i_el from=$&t_release_a to=$&t_cross
  meas tran q_to_cross integ i_el from=$&t_a2 to=$&t_cross
  meas tran vcs_cross find v(cs) at=$&t_cross
else
  echo "pulse: VOUT does not cross VHOLD within a cycle of the deciding strobe, no budget"
end

* VCS current around each edge of the second pulse
let w0 = t_o2 - tclk
let w1 = t_o2 + 10 * tclk
meas tran ip_open max i_vcs from=$&w0 to=$&w1
let w0 = t_c2 - tclk
let w1 = t_c2 + 10 * tclk
meas tran ip_cath_on max i_vcs from=$&w0 to=$&w1
let w0 = t_cf2 - tclk
let w1 = t_cf2 + 10 * tclk
meas tran ip_cath_off max i_vcs from=$&w0 to=$&w1
let w0 = t_a2 - tclk
let w1 = t_a2 + 10 * tclk
meas tran ip_anod_on max i_vcs from=$&w0 to=$&w1
let w0 = t_af2 - tclk
let w1 = t_af2 + 10 * tclk
meas tran ip_anod_off max i_vcs from=$&w0 to=$&w1
let w0 = t_s2 - tclk
let w1 = t_s2 + 10 * tclk
meas tran ip_short max i_vcs from=$&w0 to=$&w1

* figures
let residual_mv = abs(vdl_e2 - vdl_c2) * 1000
let residual_signed_mv = (vdl_e2 - vdl_c2) * 1000
let residual_first_mv = (vdl_e1 - vdl_c1) * 1000
let vdl_gap_mv = vdl_c2 * 1000
let i_cath_ua = i_cath * 1e6
let charge_ratio = -q_anod / q_cath
let t_cath_us = (t_cf2 - t_c2) * 1e6
let t_anod_us = (t_af2 - t_a2) * 1e6
let trip_to_off_cycles = (t_bridge_off - t_trip) / tclk
let hold_change_mv = (vhold_end - vhold_start) * 1000
let hold_droop_mv = abs(hold_change_mv)
let strobe_to_off_cycles = (t_bridge_off - t_strobe) / tclk

* budget lines; C_S's charge Q(V) = C0 (x + k x^2 / 2), x = V - 4.5 V
let q_strobe = i_cath * tclk
let tskip_setting = tskip
let cathodic_strobes = q_cath / q_strobe
let anodic_strobes = -q_anod / q_strobe - cathodic_strobes
let mv_per_strobe = q_strobe / cdl_farad * 1000
let budget_skip = -q_skip / q_strobe
let budget_stop = (q_to_strobe - q_anod) / q_strobe
if crossing_found
  let x1 = vcs_release_c - 4.5
  let x2 = vcs_sample - 4.5
  let qcs_c = cs_nominal * ((x1 - x2) + 0.5 * cs_coefficient * (x1 * x1 - x2 * x2))
  let droop_c = vcs_release_c - vcs_sample
  let x1 = vcs_release_a - 4.5
  let x2 = vcs_cross - 4.5
  let qcs_a = cs_nominal * ((x1 - x2) + 0.5 * cs_coefficient * (x1 * x1 - x2 * x2))
  let droop_a = vcs_release_a - vcs_cross
  let c_window_c = qcs_c / droop_c
  let c_window_a = qcs_a / droop_a
  let budget_cs = (c_window_a - c_window_c) * droop_c / q_strobe
  let budget_vcs_other = ((qcs_c - q_window_c) - (qcs_a + q_window_a)) / q_strobe
  let budget_droop = c_window_a * (droop_a - droop_c) / q_strobe
  let vout_per_strobe = (vout_quiet1 - vout_quiet20) / 20
  let budget_hold = hold_change_mv / 1000 / vout_per_strobe
  let budget_lag = budget_droop - budget_hold
  let budget_quantisation = (q_to_cross - q_to_strobe) / q_strobe
  let budget_sum = budget_skip + budget_cs + budget_vcs_other + budget_droop + budget_quantisation + budget_stop
end

* peak VCS current at the edges
let i_vcs_peak = ip_open
if ip_cath_on > i_vcs_peak
  let i_vcs_peak = ip_cath_on
end
if ip_cath_off > i_vcs_peak
  let i_vcs_peak = ip_cath_off
end
if ip_anod_on > i_vcs_peak
  let i_vcs_peak = ip_anod_on
end
if ip_anod_off > i_vcs_peak
  let i_vcs_peak = ip_anod_off
end
if ip_short > i_vcs_peak
  let i_vcs_peak = ip_short
end
let i_vcs_peak_ma = i_vcs_peak * 1000
* largest voltage across any MiM capacitor
let mim_cin_a = abs(v(xdut.xmon.cmid) - v(vcss))
let mim_cin_b = abs(v(xdut.xmon.inm) - v(xdut.xmon.cmid))
let mim_cf = abs(v(xdut.xmon.inm) - v(xdut.vout))
let mim_ch = abs(v(xdut.vhold))
let mim_cm = abs(v(xdut.vout))
let mim_cc = abs(v(xdut.xref.cx) - v(xdut.xref.cz))
let mim_max_v = vecmax(mim_cin_a)
foreach cap mim_cin_b mim_cf mim_ch mim_cm mim_cc
  let mim_peak = vecmax($cap)
  if mim_peak > mim_max_v
    let mim_max_v = mim_peak
  end
end

meas tran tout_end find v(tout) at=$&t_end2
let timeout = tout_end > vth
print residual_mv residual_signed_mv residual_first_mv vdl_gap_mv
print i_cath_ua charge_ratio t_cath_us t_anod_us timeout
print i_vcs_peak_ma mim_max_v
print trip_to_off_cycles strobe_to_off_cycles hold_droop_mv hold_change_mv
print tskip_setting cathodic_strobes anodic_strobes mv_per_strobe budget_skip budget_stop
if crossing_found
  print budget_sum budget_cs budget_vcs_other budget_hold budget_lag budget_quantisation
end

* electrode voltage and current for the datasheet's plot (scripts/plots.tcl)
set wr_singlescale
set wr_vecnames
wrdata pulse_waveform.txt vdl i_el v(cath) v(anod) v(short) v(xdut.vhold) v(xdut.vout) v(cmp)
.endc
.end
