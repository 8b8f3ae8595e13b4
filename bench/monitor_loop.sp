Raivel monitor_loop: reset-loop gain of the monitor amplifier by Tian's method, and its amplify time constant

* supplies, reference and bias
Vdd vdd 0 {vdd}
Vrefsrc vrefsrc 0 0.6
Rref vrefsrc vref 1k
Ibias vdd ibias 10u

* storage node as the sense line sees it, with a small step for the time constant
Vcs cssrc 0 pwl(0 {vcs} 3u {vcs} 3.001u {vcs-0.01})
Rsense cssrc vcss 1

* controls through the interface buffers
Venable ensrc 0 {vdd}
Vrst rstsrc 0 pwl(0 {rstlevel*vdd} 1u {rstlevel*vdd} 1.001u 0)
Vsample smpsrc 0 {samplelevel*vdd}
Vcmpen cmpensrc 0 {vdd}
Vclock clksrc 0 0
Vloop loopsrc 0 {looplevel*vdd}
Xen ensrc 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xrst rstsrc 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
Xsample smpsrc 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
Xcmpen cmpensrc 0 0 vdd vdd cmp_en sky130_fd_sc_hd__buf_2
Xclk clksrc 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
Xloop loopsrc 0 0 vdd vdd loopgate sky130_fd_sc_hd__buf_2

* monitor with the hold and the comparator as load
Xmon vdd 0 en vcss vref ibias rst sample vout vhold monitor
Xcmp vdd 0 clk cmp_en vout vhold cmp comparator
Xload cmp 0 0 vdd vdd cmpseen sky130_fd_sc_hd__buf_2

* The loop is opened at the amplifier input. RST stays low, and a copy of the
* reset switch (MRESET, W=1 L=0.15) closes the loop through the Tian probe.
Xreplica vout loopgate loopend 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
Vprobe loopend xmon.inm dc 0 ac {vac}
Iprobe 0 loopend dc 0 ac {iac}

.param vac=1 iac=0 rstlevel=0 looplevel=1 samplelevel=0

* With RST low the inverting input and the C_IN middle see only off devices, and
* the C_IN middle has no DC path at all. A 1e15 ohm shunt on every node gives the
* AC operating point one, and .ic sets the middle for the transient.
.option rshunt=1e15
.ic v(xmon.cmid)={(vcs+0.6)/2}

.control
save v(loopend) v(xmon.inm) i(vprobe) v(vout)

* loop gain with the hold switch open (ac1, ac2) and closed (ac3, ac4)
alterparam vac=1
alterparam iac=0
reset
ac dec 40 1k 1g
alterparam vac=0
alterparam iac=1
reset
ac dec 40 1k 1g
alterparam samplelevel=1
alterparam vac=1
alterparam iac=0
reset
ac dec 40 1k 1g
alterparam vac=0
alterparam iac=1
reset
ac dec 40 1k 1g

setplot ac2
let t = -1 / (1 - 1 / (2 * (ac1.i(vprobe) * v(loopend) - ac1.v(loopend) * i(vprobe)) + ac1.v(loopend) + i(vprobe)))
let tmag = mag(t)
let tph = cph(t) * 180 / pi
meas ac fuopen when tmag=1 fall=1
meas ac phuopen find tph at=fuopen
let pmopen = 180 + phuopen
let ugfopen = fuopen / 1e6
setplot ac4
let t = -1 / (1 - 1 / (2 * (ac3.i(vprobe) * v(loopend) - ac3.v(loopend) * i(vprobe)) + ac3.v(loopend) + i(vprobe)))
let tmag = mag(t)
let tph = cph(t) * 180 / pi
meas ac fuhold when tmag=1 fall=1
meas ac phuhold find tph at=fuhold
let pmhold = 180 + phuhold
let ugfhold = fuhold / 1e6

let pmopen = ac2.pmopen
let ugfopen = ac2.ugfopen
print pmopen ugfopen pmhold ugfhold
let pm_deg = pmopen
let ugf_mhz = ugfopen
if pmhold < pmopen
  let pm_deg = pmhold
  let ugf_mhz = ugfhold
end
print pm_deg
print ugf_mhz

* amplify time constant from the settling tail of a 10 mV droop step
alterparam vac=0
alterparam iac=0
alterparam samplelevel=0
alterparam rstlevel=1
alterparam looplevel=0
reset
tran 1n 4u 0 20n
meas tran vend find v(vout) at=3.95u
meas tran vearly find v(vout) at=3.06u
meas tran vlate find v(vout) at=3.16u
let tau_ns = 100 / ln((vend - vearly) / (vend - vlate))
print tau_ns
.endc
