* H-bridge and level shifters, one scaled biphasic pulse at 700 uA

* supplies
Vdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 0.5
Cvdd vdd 0 100n
Vdd_meas vdd vdd_dut 0

* storage capacitor with its charger left connected through 100 ohm
Vcharger charger 0 {vcs}
Rcharger charger cs 100
Cs cs 0 0.1u
Resr cs cs_force 0.35
Vvcs_meas cs_force vcs 0

* electrode: EB - C_DL - R_S - EA
Cdl eb ndl 50n
Rs ndl el_meas 2k
Vel_meas el_meas ea 0

* sink: a bench current source into a g5v0d10v5 mirror stands in for sink_array.
* The mirror collapses SINK to VSS while the bridge is open, as the array does.
* The stimulus is removed after the pulse, from 92.5 us on.
Isink_ref sink_bias_sup sink_gate 70u
Ssink_off sink sink_drain sink_on 0 sink_switch
.model sink_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
Vsink_on sink_on 0 pwl(0 1 92.5u 1 92.6u 0)
Vsink_bias sink_bias_sup 0 3.3
XMsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMsink_out sink_drain sink_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=100 nf=1
+ ad=29 as=29 pd=200.58 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
Csink_array sink 0 1p

* controls: SHORT opens at 2 us, CATH 35 us, 10 us interphase, ANOD 35 us, one cycle off, SHORT.
* Then, with the stimulus removed, each phase alone (95 to 105 us, 110 to 120 us) and
* SHORT together with CATH (125 to 135 us).
Vcath cath_src 0 pwl(0 0 2.1u 0 2.102u {vdd} 37.1u {vdd} 37.102u 0
+ 95u 0 95.002u {vdd} 105u {vdd} 105.002u 0 125u 0 125.002u {vdd} 135u {vdd} 135.002u 0)
Vanod anod_src 0 pwl(0 0 47.1u 0 47.102u {vdd} 82.1u {vdd} 82.102u 0
+ 110u 0 110.002u {vdd} 120u {vdd} 120.002u 0)
Vshort short_src 0 pwl(0 {vdd} 2u {vdd} 2.002u 0 82.2u 0 82.202u {vdd}
+ 92u {vdd} 92.002u 0 125u 0 125.002u {vdd} 135u {vdd} 135.002u 0)
Rcath cath_src cath_pad 100
Ranod anod_src anod_pad 100
Rshort short_src short_pad 100
Xbuf_cath cath_pad 0 0 vdd vdd cath sky130_fd_sc_hd__buf_2
Xbuf_anod anod_pad 0 0 vdd vdd anod sky130_fd_sc_hd__buf_2
Xbuf_short short_pad 0 0 vdd vdd short sky130_fd_sc_hd__buf_2

Xdut vcs vdd_dut 0 cath anod short ea eb sink hbridge

* thresholds as vectors for the control block
Vhalf_vdd half_vdd 0 {vdd/2}
Vhalf_vcs half_vcs 0 {vcs/2}

.control
save v(cath) v(anod) v(short) v(vcs) v(ea) v(eb) v(sink) v(half_vdd) v(half_vcs)
+ v(xdut.gpa) v(xdut.gpb) v(xdut.gna) v(xdut.gnb) v(xdut.gs)
+ i(vvcs_meas) i(vdd_meas) i(vel_meas)
+ v(xdut.xlc.x) v(xdut.xlc.xb) v(xdut.xlc.idle) v(xdut.xla.x) v(xdut.xla.xb) v(xdut.xla.idle)
tran 1n 137u 0 20n

let lo = v(half_vdd)[0]
let hi = v(half_vcs)[0]

* power-down current, both rails, before the pulse
let i_supply = i(vvcs_meas) + i(vdd_meas)
meas tran i_pd avg i_supply from=1u to=1.9u

* own current while a phase runs, both rails
let i_own = i(vvcs_meas) - abs(i(vel_meas)) + i(vdd_meas)
meas tran i_phase avg i_own from=20u to=35u

* switch resistance at the end of each phase
let drop_pa = v(vcs) - v(ea)
let drop_pb = v(vcs) - v(eb)
let drop_na = v(ea) - v(sink)
let drop_nb = v(eb) - v(sink)
meas tran i_cath find i(vel_meas) at=37.05u
meas tran v_pb find drop_pb at=37.05u
meas tran v_na find drop_na at=37.05u
meas tran i_anod find i(vel_meas) at=82.05u
meas tran v_pa find drop_pa at=82.05u
meas tran v_nb find drop_nb at=82.05u
let r_pb = v_pb / abs(i_cath)
let r_na = v_na / abs(i_cath)
let r_pa = v_pa / abs(i_anod)
let r_nb = v_nb / abs(i_anod)
compose r_all values $&r_pb $&r_na $&r_pa $&r_nb
let ron_max_ohm = vecmax(r_all)

* shifter delay, pin at VDD/2 to switch gate at VCS/2
meas tran d_na_on trig v(cath) val=$&lo rise=1 targ v(xdut.gna) val=$&hi rise=1
meas tran d_pb_on trig v(cath) val=$&lo rise=1 targ v(xdut.gpb) val=$&hi fall=1
meas tran d_na_off trig v(cath) val=$&lo fall=1 targ v(xdut.gna) val=$&hi fall=1
meas tran d_pb_off trig v(cath) val=$&lo fall=1 targ v(xdut.gpb) val=$&hi rise=1
meas tran d_nb_on trig v(anod) val=$&lo rise=1 targ v(xdut.gnb) val=$&hi rise=1
meas tran d_pa_on trig v(anod) val=$&lo rise=1 targ v(xdut.gpa) val=$&hi fall=1
meas tran d_nb_off trig v(anod) val=$&lo fall=1 targ v(xdut.gnb) val=$&hi fall=1
meas tran d_pa_off trig v(anod) val=$&lo fall=1 targ v(xdut.gpa) val=$&hi rise=1
compose d_all values $&d_na_on $&d_pb_on $&d_nb_on $&d_pa_on
+ $&d_na_off $&d_pb_off $&d_nb_off $&d_pa_off
let t_ls_ns = 1e9 * vecmax(d_all)

* VCS current that does not pass through the electrode
let i_extra = i(vvcs_meas) - abs(i(vel_meas))
meas tran i_extra_peak max i_extra from=1.9u to=92.2u
let i_vcs_peak_ma = 1e3 * i_extra_peak

* gate-source voltage over the pulse, while the bench sink is connected
* We take the source as whichever channel terminal acts as one. A floating EA or EB
* can step a few tens of mV past a rail, and the gate-drain side is rated for 10.5 V.
let gs_pa_t = abs(max(v(vcs), v(ea)) - v(xdut.gpa))
let gs_pb_t = abs(max(v(vcs), v(eb)) - v(xdut.gpb))
let gs_na_t = abs(v(xdut.gna) - min(v(ea), v(sink)))
let gs_nb_t = abs(v(xdut.gnb) - min(v(eb), v(sink)))
let gs_sa_t = abs(v(xdut.gs) - min(v(ea), 0))
let gs_sb_t = abs(v(xdut.gs) - min(v(eb), 0))
meas tran gs_pa max gs_pa_t from=0 to=92.2u
meas tran gs_pb max gs_pb_t from=0 to=92.2u
meas tran gs_na max gs_na_t from=0 to=92.2u
meas tran gs_nb max gs_nb_t from=0 to=92.2u
meas tran gs_sa max gs_sa_t from=0 to=92.2u
meas tran gs_sb max gs_sb_t from=0 to=92.2u
compose gs_all values $&gs_pa $&gs_pb $&gs_na $&gs_nb $&gs_sa $&gs_sb
let v_gs_max = vecmax(gs_all)

meas tran sink_min_v min v(sink) from=4u to=37.05u

let i_stim_ua = 1e6 * abs(i_cath)
let i_pd_na = 1e9 * abs(i_pd)
let i_phase_ua = 1e6 * abs(i_phase)
print ron_max_ohm t_ls_ns i_vcs_peak_ma v_gs_max sink_min_v i_stim_ua i_pd_na i_phase_ua

* VCS current with each switch on and the stimulus removed: the shifters' own draw
let i_shifters = i(vvcs_meas) - abs(i(vel_meas))
meas tran i_vcs_cath avg i_shifters from=100u to=105u
meas tran i_vcs_anod avg i_shifters from=115u to=120u
let i_vcs_static_na = 1e9 * max(abs(i_vcs_cath), abs(i_vcs_anod))

* SHORT and CATH high together: the short must stay open
meas tran i_vcs_both_peak max i_shifters from=124.9u to=135u
meas tran i_vcs_both avg i_shifters from=126u to=135u
let i_both_peak_ma = 1e3 * i_vcs_both_peak
let i_both_na = 1e9 * abs(i_vcs_both)
print i_vcs_static_na i_both_peak_ma i_both_na

* shifter nodes past their wells: below VSS or above VCS. Near 0.65 V the kit's
* body capacitance turns negative and the transient becomes unstable.
let well_excursion = 0
foreach node xdut.xlc.x xdut.xlc.xb xdut.xlc.idle xdut.xla.x xdut.xla.xb xdut.xla.idle
* a node that is not there leaves 1 MV here, which fails the row
  let below = 1e6
  let above = 1e6
  let below = -vecmin(v($node))
  let above = vecmax(v($node) - v(vcs))
  if below > well_excursion
    let well_excursion = below
  end
  if above > well_excursion
    let well_excursion = above
  end
end
let well_excursion_mv = 1e3 * well_excursion
print well_excursion_mv
.endc

.end
