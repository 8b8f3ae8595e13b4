Raivel model fit: monitor, hold and comparator, gain, reset level, hold pedestal and comparator trip

* Run on the scaled pulse (0.1 uF, 35 us, 10 MHz strobe): gain, levels and
* pedestals do not depend on the time scale, and the real-time pulse would cost
* ten times the strobes.
* Decisions on a few millivolts need reltol=1e-4.
.option reltol=1e-4

* supplies and reference
Vdd vdd 0 {vdd}
Vrefsrc vrefsrc 0 0.6
Rref vrefsrc vref 1k

* IBIAS from a bench current source in place of the ref cell
Ibias vdd ibias 10u

* Storage capacitor, sense line and stimulus current: a 245 mV cathodic droop,
* then an anodic droop that slows to 1.4 mV/us (0.14 mV a strobe) 14 mV short
* of the cathodic one
Ccs cs 0 0.1u
Vcharge charge 0 {vcs}
Rcharge charge cs 1g
Rsense cs vcss 1
Isink cs 0 pwl(0 0 2.1u 0 2.15u 700u 37.1u 700u 37.15u 0 47u 0 47.05u 700u 80.05u 700u 80.1u 140u 130u 140u)

* sequence through the interface buffers: reset released at 1.5 us, sample,
* reset through the interphase with three strobes, released at 46.9 us
Venable ensrc 0 {vdd}
Vrst rstsrc 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0 40.5u 0 40.501u {vdd} 46.9u {vdd} 46.901u 0)
Vsample smpsrc 0 pwl(0 0 38u 0 38.001u {vdd} 40u {vdd} 40.001u 0)
Vcmpen cmpensrc 0 pwl(0 0 41u 0 41.001u {vdd})
Vclock clksrc clkinter pulse(0 {vdd} 80.3u 1n 1n 49n 100n)
Vinter clkinter 0 pwl(0 0 41.5u 0 41.501u {vdd} 41.55u {vdd} 41.551u 0 41.6u 0 41.601u {vdd} 41.65u {vdd} 41.651u 0 41.7u 0 41.701u {vdd} 41.75u {vdd} 41.751u 0)
Xen ensrc 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xrst rstsrc 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
Xsample smpsrc 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
Xcmpen cmpensrc 0 0 vdd vdd cmp_en sky130_fd_sc_hd__buf_2
Xclk clksrc 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* blocks, CMP loaded by a sequencer input
Xmon vdd 0 en vcss vref ibias rst sample vout vhold monitor
Xcmp vdd 0 clk cmp_en vout vhold cmp comparator
Xload cmp 0 0 vdd vdd cmpseen sky130_fd_sc_hd__buf_2

* C_IN's mid node has no DC path, so it starts at half the voltage across C_IN
.ic v(xmon.cmid)={(vcs+0.6)/2}

.control
set num_threads=1
save v(vcss) v(clk) v(cmp) v(vout) v(vhold) v(vref)
stop when v(cmp) > 0.9
tran 2n 130u 0 100n

* VOUT against VREF just after the reset opens, before the droop
meas tran released find v(vout) at=2.05u
meas tran reference find v(vref) at=2.05u
let monitor_offset = released - reference
print monitor_offset

* gain over the cathodic droop
meas tran outend find v(vout) at=37.9u
meas tran sensestart find v(vcss) at=2.05u
meas tran senseend find v(vcss) at=37.9u
let monitor_gain = (outend - released) / (sensestart - senseend)
print monitor_gain

* step of VHOLD against VOUT when the sample switch opens
meas tran outsampled find v(vout) at=39.9u
meas tran held find v(vhold) at=40.5u
let hold_pedestal = held - outsampled
print hold_pedestal

* Comparator trip: VOUT - VHOLD just before the first strobe that set CMP and
* before the one ahead of it. The threshold lies between the two.
let difference = v(vout) - v(vhold)
meas tran cmprise when v(cmp)=0.9 rise=1
meas tran strobe when v(clk)=0.9 rise=last from=80.2u to=cmprise
if strobe < 80.45u
  echo "error: CMP high at the first strobes of the anodic window, so the trip is not resolved"
end
let before = strobe - 10n
let ahead = strobe - 110n
meas tran difference_trip find difference at=$&before
meas tran difference_ahead find difference at=$&ahead
let comparator_offset = (difference_trip + difference_ahead) / 2
let comparator_step = difference_trip - difference_ahead
print comparator_offset comparator_step

* decision delay, the deciding strobe's clock edge to CMP, both at 0.9 V
let comparator_delay = cmprise - strobe
print comparator_delay

* droop balance of the transistors, as residual on C_DL (C_S is twice C_DL)
meas tran anodstart find v(vcss) at=46.95u
meas tran trip find v(vcss) at=$&before
let trip_error_mv = 2000 * ((anodstart - trip) - (sensestart - senseend))
print trip_error_mv
.endc
.end
