Raivel monitor: gain, time constant, hold droop, kickback, currents, MiM stress and headroom of the monitor with its comparator

.option reltol=1e-4

* Core rail, dropped to 0 at the end with the stimulus rail still charged.
* The interface buffers have their own copy of it, so i(Vdd) is the blocks' current.
Vdd vdd 0 pwl(0 {vdd} 740u {vdd} 750u 0)
Vbuf vddbuf 0 pwl(0 {vdd} 740u {vdd} 750u 0)
Vrefsrc vrefsrc 0 0.6
Rref vrefsrc vref 1k
Vbiasrail biasrail 0 {vdd}
Ibias biasrail ibias pwl(0 10u 555u 10u 555.01u 0)

* Sense line: a 10 mV step, a 245 mV cathodic droop in 35 us, then the charger lifts it to 5.5 V
Vcs cssrc 0 pwl(0 {vcs} 1.5u {vcs} 1.501u {vcs-0.01} 2.1u {vcs-0.01} 37.1u {vcs-0.255} 730u {vcs-0.255} 735u 5.5)
Rsense cssrc vcss {1e12 - (1e12 - 100) * (1 - large)}

* Largest droop for the second run: TCATH of 400 cycles at full scale from C_S
* 20% low, 700 uA for 40 us from 0.08 uF, about 350 mV
Ccs cs 0 0.08u
Vcharge charge 0 {vcs}
Rcharge charge cs 1g
Rdroop cs vcss {1e12 - (1e12 - 1) * large}
Isink cs 0 pwl(0 0 3u 0 3.05u {700u * large} 43.05u {700u * large} 43.1u 0)
.param large=0

* Controls through the interface buffers. The second run keeps the hold switch
* and the comparator idle, so that nothing but the droop moves VOUT.
Venable ensrc 0 pwl(0 {vdd} 555u {vdd} 555.001u 0)
Vrst rstsrc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 45u 0 45.001u {vdd})
Vsample smpsrc 0 pwl(0 0 38u 0 38.001u {vdd * (1 - large)} 40u {vdd * (1 - large)} 40.001u 0)
Vcmpen cmpensrc 0 pwl(0 0 41u 0 41.001u {vdd * (1 - large)} 44u {vdd * (1 - large)} 44.001u 0)
Vclock clksrc 0 pulse(0 {vdd * (1 - large)} 42u 1n 1n 49n 100n 10)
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

* C_IN's mid node has no DC path, so it starts at half the voltage across C_IN
.ic v(xmon.cmid)={(vcs+0.6)/2}

.control
save v(vcss) v(vout) v(vhold) v(xmon.inm) v(xmon.cmid) i(vdd) i(vcmpsupply)
tran 2n 775u 0 200n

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

* Pedestal and hold droop. The hold is timed from 101 us, because the
* comparator's tail node, while it still floated between strobes, took about
* 50 us after the last strobe to settle and moved VHOLD by up to 1 mV
* meanwhile. TAIL is now precharged to VDD, and the window was kept.
meas tran outsampled find v(vout) at=39.9u
meas tran heldvalue find v(vhold) at=40.5u
meas tran hold0 find v(vhold) at=101u
meas tran hold45 find v(vhold) at=146u
meas tran hold450 find v(vhold) at=551u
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

* Supply currents, active with the hold open and powered down. The power-down
* window starts 150 us after EN falls, once the CMID switch has brought CMID
* back to VDD.
meas tran iactive avg i(vdd) from=20u to=30u
meas tran ipd avg i(vdd) from=705u to=725u
meas tran ipdcmp avg i(vcmpsupply) from=705u to=725u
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
meas tran cina_off_v find cina at=770u
meas tran cinb_off_v find cinb at=770u
meas tran cf_off_v find cf at=770u
meas tran ch_off_v find ch at=770u
meas tran cm_off_v find cm at=770u
let stress = abs(cina)
let stress = stress * (stress gt abs(cinb)) + abs(cinb) * (stress le abs(cinb))
let stress = stress * (stress gt abs(cf)) + abs(cf) * (stress le abs(cf))
let stress = stress * (stress gt abs(ch)) + abs(ch) * (stress le abs(ch))
let stress = stress * (stress gt abs(cm)) + abs(cm) * (stress le abs(cm))
meas tran mim_max_v max stress
meas tran mim_active_max_v max stress from=0 to=554u
meas tran mim_pd_max_v max stress from=556u to=739u
meas tran mim_off_max_v max stress from=751u to=775u

* headroom over the largest droop, slow corner in mind
alterparam large=1
reset
save v(vdd) v(vcss) v(vout) v(xmon.tail)
+ @m.xmon.xmtail.msky130_fd_pr__pfet_01v8[vds] @m.xmon.xmtail.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xmon.xmcasn1.msky130_fd_pr__nfet_01v8[vds] @m.xmon.xmcasn1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xmon.xmcasn2.msky130_fd_pr__nfet_01v8[vds] @m.xmon.xmcasn2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xmon.xmload1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xmon.xmload1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xmon.xmload2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xmon.xmload2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xmon.xmsink1.msky130_fd_pr__nfet_01v8[vds] @m.xmon.xmsink1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xmon.xmsink2.msky130_fd_pr__nfet_01v8[vds] @m.xmon.xmsink2.msky130_fd_pr__nfet_01v8[vdsat]
tran 5n 45u 0 50n
meas tran large_vout_max max v(vout) from=1.5u to=43.1u
meas tran droopstart find v(vcss) at=2.9u
meas tran droopend find v(vcss) at=43.1u
let large_droop_mv = 1000 * (droopstart - droopend)
print large_droop_mv

* voltage across the tail and saturation margins, least over the droop
let tail = v(vdd) - v(xmon.tail)
meas tran tail_v min tail from=1.5u to=43.1u
let margin = 1000 * (abs(@m.xmon.xmtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xmon.xmtail.msky130_fd_pr__pfet_01v8[vdsat]))
meas tran tail_margin_mv min margin from=1.5u to=43.1u
let margin = 1000 * (abs(@m.xmon.xmcasn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xmon.xmcasn1.msky130_fd_pr__nfet_01v8[vdsat]))
meas tran cascode1_margin_mv min margin from=1.5u to=43.1u
let margin = 1000 * (abs(@m.xmon.xmcasn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xmon.xmcasn2.msky130_fd_pr__nfet_01v8[vdsat]))
meas tran cascode2_margin_mv min margin from=1.5u to=43.1u
let margin = 1000 * (abs(@m.xmon.xmload1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmon.xmload1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
meas tran load1_margin_mv min margin from=1.5u to=43.1u
let margin = 1000 * (abs(@m.xmon.xmload2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmon.xmload2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
meas tran load2_margin_mv min margin from=1.5u to=43.1u
let margin = 1000 * (abs(@m.xmon.xmsink1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xmon.xmsink1.msky130_fd_pr__nfet_01v8[vdsat]))
meas tran sink1_margin_mv min margin from=1.5u to=43.1u
let margin = 1000 * (abs(@m.xmon.xmsink2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xmon.xmsink2.msky130_fd_pr__nfet_01v8[vdsat]))
meas tran sink2_margin_mv min margin from=1.5u to=43.1u
let sat_margin_min_mv = min(min(min(tail_margin_mv, cascode1_margin_mv), min(cascode2_margin_mv, load1_margin_mv)), min(min(load2_margin_mv, sink1_margin_mv), sink2_margin_mv))
print sat_margin_min_mv

* Gain error at the largest droop: the slope near the end of the droop against
* the slope near its start, both read on the same constant-current ramp
meas tran outa find v(vout) at=6u
meas tran outb find v(vout) at=9u
meas tran sensea find v(vcss) at=6u
meas tran senseb find v(vcss) at=9u
meas tran outc find v(vout) at=39u
meas tran outd find v(vout) at=42u
meas tran sensec find v(vcss) at=39u
meas tran sensed find v(vcss) at=42u
let gain_start = (outb - outa) / (sensea - senseb)
let gain_end = (outd - outc) / (sensec - sensed)
let gain_error_pct = 100 * abs(1 - gain_end / gain_start)
print gain_start gain_end gain_error_pct
.endc
