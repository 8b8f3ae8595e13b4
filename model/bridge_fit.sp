Raivel model fit: hbridge and level shifters, short and switch resistances on the real-time rail

* The real-time pulse runs from a 4.5 V rail, so the bridge is fitted there
* whatever the corner's rail.
.param vcs_pulse=4.5

* supplies
Vdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 0.5
Cvdd vdd 0 100n
Vcharger charger 0 {vcs_pulse}
Rcharger charger cs 100
* C_S with its ESR and bond wire, as in the pulse bench
Cs cs 0 1u
Resr cs vcs 0.35

* electrode: EB - C_DL - R_S - EA
Cdl eb ndl 500n
Rs ndl el_meas 2k
Vel_meas el_meas ea 0

* 10 uA into each electrode node while the short is closed, off from 2 us
Itest_a 0 ea pwl(0 10u 2u 10u 2.05u 0)
Itest_b 0 eb pwl(0 10u 2u 10u 2.05u 0)

* sink: a bench current source into a g5v0d10v5 mirror stands in for
* sink_array, 1:10 for 700 uA, and 1 pF estimates the drain capacitance of
* the array's 63 cascodes
Isink_ref sink_bias_sup sink_gate 70u
Vsink_bias sink_bias_sup 0 3.3
XMsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMsink_out sink sink_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=100 nf=1
+ ad=29 as=29 pd=200.58 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
Csink_array sink 0 1p

* controls through the interface buffers: short until 2.5 us, cathodic from 3 us
Vshort short_src 0 pwl(0 {vdd} 2.5u {vdd} 2.502u 0)
Vcath cath_src 0 pwl(0 0 3u 0 3.002u {vdd})
Vanod anod_src 0 0
Rshort short_src short_pad 100
Rcath cath_src cath_pad 100
Ranod anod_src anod_pad 100
Xbuf_short short_pad 0 0 vdd vdd short sky130_fd_sc_hd__buf_2
Xbuf_cath cath_pad 0 0 vdd vdd cath sky130_fd_sc_hd__buf_2
Xbuf_anod anod_pad 0 0 vdd vdd anod sky130_fd_sc_hd__buf_2

Xdut vcs vdd 0 cath anod short ea eb sink hbridge

.control
set num_threads=1
save v(vcs) v(ea) v(eb) v(sink) i(vel_meas)
tran 1n 12u 0 20n

* short: each node's rise under its 10 uA
meas tran short_a find v(ea) at=1.9u
meas tran short_b find v(eb) at=1.9u
let r_short = (short_a + short_b) / 2 / 10u
print r_short

* cathodic: the drops across PB and NA at the stimulus current, per switch
meas tran rail find v(vcs) at=11.9u
meas tran node_b find v(eb) at=11.9u
meas tran node_a find v(ea) at=11.9u
meas tran node_sink find v(sink) at=11.9u
meas tran current find i(vel_meas) at=11.9u
let r_switch = ((rail - node_b) + (node_a - node_sink)) / 2 / abs(current)
let bridge_current_ua = abs(current) * 1e6
print r_switch bridge_current_ua
.endc
.end
