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

* CATH asked for from 6 us to 30 us; its buffer loses power with VDD
Vcath cath_src 0 pwl(0 0 6u 0 6.002u 1.8 30u 1.8 30.002u 0)
Vlow low 0 0
Rcath cath_src cath_pad 100
Ranod low anod_pad 100
Rshort low short_pad 100
Xbuf_cath cath_pad 0 0 vdd vdd cath sky130_fd_sc_hd__buf_2
Xbuf_anod anod_pad 0 0 vdd vdd anod sky130_fd_sc_hd__buf_2
Xbuf_short short_pad 0 0 vdd vdd short sky130_fd_sc_hd__buf_2

Xdut vcs vdd 0 cath anod short ea eb sink hbridge

.control
save v(vdd) v(cath) v(ea) v(eb) v(sink) i(vel_meas) i(vvcs_meas)
tran 1n 55u 0 20n

* the bridge must carry the stimulus while the rail is up
meas tran i_on avg i(vel_meas) from=10u to=19u

* and nothing at power-up, after the loss, or while the rail ramps back
let i_el = abs(i(vel_meas))
meas tran i_start max i_el from=0.5u to=2u
meas tran i_lost max i_el from=25u to=40u
meas tran i_ramp max i_el from=40u to=55u
compose i_off values $&i_start $&i_lost $&i_ramp
let i_lost_na = 1e9 * vecmax(i_off)
let i_on_ua = 1e6 * abs(i_on)
print i_on_ua i_lost_na
.endc

.end
