Raivel monitor: gain, time constant, hold droop, kickback, currents and MiM stress of the monitor with its comparator

.option reltol=1e-4

* Core rail, dropped to 0 at the end with the stimulus rail still charged.
* The interface buffers have their own copy of it, so i(Vdd) is the blocks' current.
Vdd vdd 0 pwl(0 {vdd} 525u {vdd} 535u 0)
Vbuf vddbuf 0 pwl(0 {vdd} 525u {vdd} 535u 0)
Vrefsrc vrefsrc 0 0.6
Rref vrefsrc vref 1k
Vbiasrail biasrail 0 {vdd}
Ibias biasrail ibias pwl(0 10u 500u 10u 500.01u 0)

* Sense line: a 10 mV step, a 245 mV cathodic droop in 35 us, then the charger lifts it to 5.5 V
Vcs cssrc 0 pwl(0 {vcs} 1.5u {vcs} 1.501u {vcs-0.01} 2.1u {vcs-0.01} 37.1u {vcs-0.255} 515u {vcs-0.255} 520u 5.5)
Rsense cssrc vcss 100

* controls through the interface buffers
Venable ensrc 0 pwl(0 {vdd} 500u {vdd} 500.001u 0)
Vrst rstsrc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 45u 0 45.001u {vdd})
Vsample smpsrc 0 pwl(0 0 38u 0 38.001u {vdd} 40u {vdd} 40.001u 0)
Vcmpen cmpensrc 0 pwl(0 0 41u 0 41.001u {vdd} 44u {vdd} 44.001u 0)
Vclock clksrc 0 pulse(0 {vdd} 42u 1n 1n 49n 100n 10)
Xen ensrc 0 0 vddbuf vddbuf en sky130_fd_sc_hd__buf_2
Xrst rstsrc 0 0 vddbuf vddbuf rst sky130_fd_sc_hd__buf_2
Xsample smpsrc 0 0 vddbuf vddbuf sample sky130_fd_sc_hd__buf_2
Xcmpen cmpensrc 0 0 vddbuf vddbuf cmp_en sky130_fd_sc_hd__buf_2
Xclk clksrc 0 0 vddbuf vddbuf clk sky130_fd_sc_hd__buf_2

* blocks under test, CMP loaded by a sequencer input
Xmon vdd 0 en vcss vref ibias rst sample vout vhold monitor
Xcmp vddcmp 0 clk cmp_en vout vhold cmp comparator
Vcmpsupply vddcmp vdd 0
Xload cmp 0 0 vddbuf vddbuf cmpseen sky130_fd_sc_hd__buf_2

* the series C_IN middle has no DC path, so it starts at half the voltage across C_IN
.ic v(xmon.cmid)={(vcs+0.6)/2}

.control
save v(vcss) v(vout) v(vhold) v(xmon.inm) v(xmon.cmid) i(vdd) i(vcmpsupply)
tran 2n 560u 0 200n

* amplify time constant from the settling tail of the step
meas tran stepend find v(vout) at=2.05u
meas tran stepearly find v(vout) at=1.56u
meas tran steplate find v(vout) at=1.66u
let tau_ns = 100 / ln((stepend - stepearly) / (stepend - steplate))
print tau_ns

* gain over the cathodic droop
meas tran outstart find v(vout) at=2.05u
meas tran outend find v(vout) at=37.9u
meas tran sensestart find v(vcss) at=2.05u
meas tran senseend find v(vcss) at=37.9u
let gain = (outend - outstart) / (sensestart - senseend)
print gain

* pedestal and hold droop
meas tran outsampled find v(vout) at=39.9u
meas tran heldvalue find v(vhold) at=40.5u
meas tran hold0 find v(vhold) at=46u
meas tran hold45 find v(vhold) at=91u
meas tran hold450 find v(vhold) at=496u
let pedestal_mv = 1000 * (heldvalue - outsampled)
let hold_droop_45us_mv = 1000 * abs(hold45 - hold0)
let hold_droop_450us_mv = 1000 * abs(hold450 - hold0)
print pedestal_mv
print hold_droop_45us_mv
print hold_droop_450us_mv

* kickback of ten strobes with both inputs at the held value, amplifier in amplify
let difference = v(vout) - v(vhold)
meas tran holdbefore find v(vhold) at=41.9u
meas tran differencebefore find difference at=41.9u
meas tran holdmax max v(vhold) from=42u to=43u
meas tran holdmin min v(vhold) from=42u to=43u
meas tran differencemax max difference from=42u to=43u
meas tran differencemin min difference from=42u to=43u
meas tran holdafter find v(vhold) at=43.9u
meas tran differencelast find difference at=42.895u
let kick_hold_mv = 1000 * max(abs(holdmax - holdbefore), abs(holdmin - holdbefore))
let kick_difference_mv = 1000 * max(abs(differencemax - differencebefore), abs(differencemin - differencebefore))
let kick_hold_step_mv = 1000 * abs(holdafter - holdbefore)
let kick_carried_mv = 1000 * abs(differencelast - differencebefore)
print kick_hold_mv
print kick_difference_mv
print kick_hold_step_mv
print kick_carried_mv

* supply currents, active with the hold open and powered down
meas tran iactive avg i(vdd) from=20u to=30u
meas tran ipd avg i(vdd) from=505u to=515u
meas tran ipdcmp avg i(vcmpsupply) from=505u to=515u
let i_active_ua = -1e6 * iactive
let i_pd_na = abs(1e9 * ipd)
print i_active_ua
print i_pd_na

* voltage across each MiM capacitor
let cina = v(vcss) - v(xmon.cmid)
let cinb = v(xmon.cmid) - v(xmon.inm)
let cf = v(xmon.inm) - v(vout)
let ch = v(vhold)
let cm = v(vout)
meas tran cina_off_v find cina at=555u
meas tran cinb_off_v find cinb at=555u
meas tran cf_off_v find cf at=555u
meas tran ch_off_v find ch at=555u
meas tran cm_off_v find cm at=555u
let stress = abs(cina)
let stress = stress * (stress gt abs(cinb)) + abs(cinb) * (stress le abs(cinb))
let stress = stress * (stress gt abs(cf)) + abs(cf) * (stress le abs(cf))
let stress = stress * (stress gt abs(ch)) + abs(ch) * (stress le abs(ch))
let stress = stress * (stress gt abs(cm)) + abs(cm) * (stress le abs(cm))
meas tran mim_max_v max stress
meas tran mim_active_max_v max stress from=0 to=499u
meas tran mim_pd_max_v max stress from=501u to=524u
meas tran mim_off_max_v max stress from=536u to=560u
.endc
