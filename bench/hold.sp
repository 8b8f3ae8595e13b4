Raivel hold: the held value over the real-time hold with the comparator strobed

* Design review R15: VHOLD must keep its sample within 1 mV from the end of the
* sample to the strobe that ends a real-time anodic phase (450 us at 1 MHz).
* Monitor, hold and comparator as in the offset bench, in real time: 1 uF C_S,
* 350 us phases, the interphase as the sequencer runs it (sample 30 us, monitor
* reset one cycle after it, CMP_EN and the strobes four cycles later), then
* the anodic droop until VOUT reaches VHOLD.
*
* Every strobe moves a few hundred uA through the pair's gate capacitance
* for about 2 ns. The floating hold node keeps its charge only to within the
* Newton tolerance on those currents, so the figure needs reltol 1e-6: at the
* fast corner, with the TAIL precharge in, it read +1.20 mV at reltol 1e-4,
* +0.49 mV at 1e-5 (chgtol 1e-16) and +0.02 mV at 1e-6 (scratch runs of the
* same circuit and sequence, 2026-12-21). A run takes about 13 minutes.
.option reltol=1e-6 chgtol=1e-17 abstol=1e-14

* supplies and reference
Vdd vdd 0 {vdd}
Vrefsrc vrefsrc 0 0.6
Rref vrefsrc vref 1k

* IBIAS from a bench current source in place of the ref cell, as in the
* offset bench
Ibias vdd ibias 10u

* storage capacitor, sense line and stimulus current: cathodic 2 to 352 us,
* anodic from 453 us
Ccs cs 0 1u
Vcharge charge 0 {vcs}
Rcharge charge cs 1g
Rsense cs vcss 1
Isink cs 0 pwl(0 0 2u 0 2.05u 700u 352u 700u 352.05u 0 453u 0 453.05u 700u 900u 700u)

* sequence sources through the interface buffers: monitor released 1 to 384 us
* and from 452 us, sample 353 to 383 us, CMP_EN from 388 us, strobes every
* 1 us from 388.2 us
Venable ensrc 0 {vdd}
Vrst rstsrc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 384u 0 384.001u {vdd} 452u {vdd} 452.001u 0)
Vsample smpsrc 0 pwl(0 0 353u 0 353.001u {vdd} 383u {vdd} 383.001u 0)
Vcmpen cmpensrc 0 pwl(0 0 388u 0 388.001u {vdd})
Vclock clksrc 0 pulse(0 {vdd} 388.2u 2n 2n 498n 1u)
Xen ensrc 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xrst rstsrc 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
Xsample smpsrc 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
Xcmpen cmpensrc 0 0 vdd vdd cmp_en sky130_fd_sc_hd__buf_2
Xclk clksrc 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* blocks under test, CMP loaded by a sequencer input
Xmon vdd 0 en vcss vref ibias rst sample vout vhold monitor
Xcmp vdd 0 clk cmp_en vout vhold cmp comparator
Xload cmp 0 0 vdd vdd cmpseen sky130_fd_sc_hd__buf_2

* C_IN's mid node has no DC path, so it starts at half the voltage across C_IN
.ic v(xmon.cmid)={(vcs+0.6)/2}

.control
save v(vout) v(vhold) v(clk) v(cmp)
tran 5n 860u 340u 200n

* the held value at quiet instants, 0.7 us after a strobe or an edge: after
* the sample opens, and before the strobe that follows VOUT's crossing of
* VHOLD (the decision). CMP itself is not used: at this deck's steps the
* solver can flip the output latch for a few ns after a strobe (design notes).
meas tran vhold_sample find v(vhold) at=383.7u
meas tran t_cross when v(vout)=v(vhold) td=453u cross=1
meas tran t_strobe when v(clk)=0.9 rise=last from=389u to=t_cross
let t_quiet = t_strobe + 0.7u
meas tran vhold_trip find v(vhold) at=t_quiet
meas tran vout_trip find v(vout) at=t_quiet
let droop_signed_mv = (vhold_trip - vhold_sample) * 1000
let droop_mv = abs(droop_signed_mv)
let gap_mv = (vhold_trip - vout_trip) * 1000
let anodic_us = (t_cross - 453u) * 1e6
print droop_mv droop_signed_mv gap_mv anodic_us
.endc
.end
