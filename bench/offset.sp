Raivel offset: monitor, hold and comparator against a cathodic and an anodic droop

* Decisions on a few millivolts need reltol=1e-4. At the default, a 5 mV input
* at 1.25 V common mode was resolved the wrong way.
.option reltol=1e-4

* supplies and reference
Vdd vdd 0 {vdd}
Vrefsrc vrefsrc 0 0.6
Rref vrefsrc vref 1k

* IBIAS from a bench current source in place of the ref cell, which would double
* the run time. Its value does not move the trip point.
Ibias vdd ibias 10u

* storage capacitor, sense line and stimulus current
Ccs cs 0 0.1u
Vcharge charge 0 {vcs}
Rcharge charge cs 1g
Rsense cs vcss 1
Isink cs 0 pwl(0 0 2.1u 0 2.15u 700u 37.1u 700u 37.15u 0 47u 0 47.05u 700u 80.17u 700u 80.22u 280u 110u 280u)

* sequence sources through the interface buffers. The clock gives five strobes in
* the interphase and runs again from 80.3 us, where the droop has slowed to 2.8 mV/us
* (0.28 mV a strobe). Strobes in between could only return low and cost CPU time.
Venable ensrc 0 {vdd}
Vrst rstsrc 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 40.5u 0 40.501u {vdd} 46.9u {vdd} 46.901u 0)
Vsample smpsrc 0 pwl(0 0 38u 0 38.001u {vdd} 40u {vdd} 40.001u 0)
Vcmpen cmpensrc 0 pwl(0 0 41u 0 41.001u {vdd})
Vclock clksrc clkinter pulse(0 {vdd} 80.3u 1n 1n 49n 100n)
Vinter clkinter 0 pwl(0 0 41.5u 0 41.501u {vdd} 41.55u {vdd} 41.551u 0 41.6u 0 41.601u {vdd} 41.65u {vdd} 41.651u 0 41.7u 0 41.701u {vdd} 41.75u {vdd} 41.751u 0)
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
save v(vcss) v(clk) v(cmp) v(vout) v(vhold)

* with this sample's mismatch
stop when v(cmp) > 0.9
tran 2n 110u 0 100n
meas tran startmm find v(vcss) at=2.05u
meas tran cathendmm find v(vcss) at=37.5u
meas tran anodstartmm find v(vcss) at=46.95u
meas tran cmpmm when v(cmp)=0.9 rise=1
meas tran strobemm when v(clk)=0.9 rise=last from=80.2u to=cmpmm
meas tran tripmm find v(vcss) at=strobemm-50n
if strobemm < 80.35u
  echo "error: CMP high at the first strobe of the anodic window, so the trip is not resolved"
end
let errormm = 2000 * ((anodstartmm - tripmm) - (startmm - cathendmm))

* the same run with the mismatch off
alterparam MC_MM_SWITCH=0
reset
stop when v(cmp) > 0.9
tran 2n 110u 0 100n
meas tran startsys find v(vcss) at=2.05u
meas tran cathendsys find v(vcss) at=37.5u
meas tran anodstartsys find v(vcss) at=46.95u
meas tran cmpsys when v(cmp)=0.9 rise=1
meas tran strobesys when v(clk)=0.9 rise=last from=80.2u to=cmpsys
meas tran tripsys find v(vcss) at=strobesys-50n
if strobesys < 80.35u
  echo "error: CMP high at the first strobe of the anodic window, so the trip is not resolved"
end
let systematic_mv = 2000 * ((anodstartsys - tripsys) - (startsys - cathendsys))
let offset_mv = tran1.errormm - systematic_mv
let residual_mv = abs(offset_mv)
print systematic_mv
print offset_mv
print residual_mv
.endc
