* H-bridge with the core rail lost and restored while the storage capacitor stays charged

* core rail: absent at start, up at 4 us, lost during CATH at 20 us, back from 40 us to 50 us
Vdd vdd_src 0 pwl(0 0 2u 0 4u {vdd} 20u {vdd} 22u 0 40u 0 50u {vdd})
Rvdd vdd_src vdd 0.5
Cvdd vdd 0 10n

* storage capacitor, charger left on
Vcharger charger 0 {vcs}
Rcharger charger cs 100
Cs cs 0 0.1u
Resr cs cs_force 0.35
Vvcs_meas cs_force vcs 0

* electrode: EB - C_DL - R_S - EA
Cdl eb ndl 50n
Rs ndl el_meas 2k
Vel_meas el_meas ea 0

* bench sink, biased from its own supply so that it keeps pulling without VDD
Isink_ref sink_bias_sup sink_gate 70u
Vsink_bias sink_bias_sup 0 3.3
XMsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMsink_out sink sink_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=100 nf=1
+ ad=29 as=29 pd=200.58 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
Csink_array sink 0 1p

* CATH asked for from 6 us to 30 us; its buffer loses power with VDD.
* SHORT is asked for whenever no phase runs, as the sequencer does in reset, so
* SA and SB turn on while the rail ramps and the level shifters are still undefined.
Vcath cath_src 0 pwl(0 0 6u 0 6.002u 1.8 30u 1.8 30.002u 0)
Vshort_ask short_ask 0 pwl(0 1 5.9u 1 5.902u 0 30u 0 30.002u 1)
Bshort short_src 0 v = v(vdd) * v(short_ask)
Vlow low 0 0
Rcath cath_src cath_pad 100
Ranod low anod_pad 100
Rshort short_src short_pad 100
Xbuf_cath cath_pad 0 0 vdd vdd cath sky130_fd_sc_hd__buf_2
Xbuf_anod anod_pad 0 0 vdd vdd anod sky130_fd_sc_hd__buf_2
Xbuf_short short_pad 0 0 vdd vdd short sky130_fd_sc_hd__buf_2

Xdut vcs vdd 0 cath anod short ea eb sink hbridge

.control
save v(vdd) v(short) v(cath) v(ea) v(eb) v(sink) i(vel_meas) i(vvcs_meas)
tran 1n 55u 0 20n

* the bridge must carry the stimulus while the rail is up
meas tran i_on avg i(vel_meas) from=10u to=19u

* and no electrode current while VDD is absent, before the first ramp and after the loss
let i_el = abs(i(vel_meas))
meas tran i_start max i_el from=0.5u to=2u
meas tran i_lost max i_el from=25u to=40u
let i_lost_na = 1e9 * max(i_start, i_lost)
let i_on_ua = 1e6 * abs(i_on)

* charge that VCS feeds through the electrode over each ramp and collapse, the
* first ramp included. A bridge switch left on passes the same current through
* VCS and the electrode, so we take the smaller of the two at each point: the
* short clearing C_DL shows only in the electrode, and gate charge moved by the
* rail ramp only in VCS.
let i_fed = min(abs(i(vvcs_meas)), i_el)
meas tran q_ramp_first integ i_fed from=0 to=5.8u
meas tran q_lost integ i_fed from=22u to=40u
meas tran q_ramp_back integ i_fed from=40u to=55u
compose q_rail values $&q_ramp_first $&q_lost $&q_ramp_back
let q_rail_nc = 1e9 * vecmax(q_rail)

* stimulus still delivered while the rail falls, and C_DL cleared by the short after it
meas tran q_fall integ i_el from=20u to=22u
meas tran q_cleared integ i_el from=40u to=55u
let q_fall_nc = 1e9 * q_fall
let q_cleared_nc = 1e9 * q_cleared
print i_on_ua i_lost_na q_rail_nc q_fall_nc q_cleared_nc
.endc

.end
