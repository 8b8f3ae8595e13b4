Raivel comparator: CMP pulses, wrong decisions and decision time over input windows at 10 MHz and 1 MHz

.option reltol=1e-4
.param period=100n strobes=16 sample=2u
.param slot={sample + strobes * period}

* Steps are capped at a twentieth of a strobe period. With steps of up to
* half a period, which the whole-circuit deck takes, the solver flips the
* output latch at some clock edges with SET and RESET at 0 V (design note
* "CMP pulses from the solver"). On the comparator of commit 63752a1 this
* bench read 6, 0 and 1 glitches at tt, slow and fast that way, and none at
* any corner with the cap (signoff sim runs of 2026-12-22, schematic).
.csparam tstep={period / 20}
.csparam tstop={16 * slot}

Vdd vdd 0 {vdd}

* Windows of INP - INN at a common mode. Each samples VHOLD for 2 us with
* CMP_EN low, then strobes 16 times at 10 MHz or 8 times at 1 MHz. VHOLD
* moves in small steps ahead of the 4 mV windows, because the sample switch
* settles C_H only to about 1%.
*   1   -750 mV at 0.95 V (VOUT at its reset level, VHOLD high)
*   2     +4 mV at 1.35 V
*   3     -4 mV at 1.35 V
*   4   -100 mV at 1.35 V
*   5   -500 mV at 1.35 V
*   6   +500 mV at 1.35 V
*   7   -400 mV at 0.90 V
*   8   -250 mV at 0.95 V
*   9    -20 mV at 0.95 V
*  10     +4 mV at 0.95 V
*  11     -4 mV at 0.95 V
*  12   +500 mV at 0.95 V
*  13    -20 mV at 0.55 V
*  14     +4 mV at 0.55 V
*  15     -4 mV at 0.55 V
*  16    +50 mV at 0.55 V
Vinp inpsrc 0 pwl(0 0.575 {1*slot} 0.575 {1*slot+1n} 1.352 {2*slot} 1.352 {2*slot+1n} 1.348
+ {3*slot} 1.348 {3*slot+1n} 1.3 {4*slot} 1.3 {4*slot+1n} 1.1 {5*slot} 1.1 {5*slot+1n} 1.6
+ {6*slot} 1.6 {6*slot+1n} 0.7 {7*slot} 0.7 {7*slot+1n} 0.825 {8*slot} 0.825 {8*slot+1n} 0.94
+ {9*slot} 0.94 {9*slot+1n} 0.952 {10*slot} 0.952 {10*slot+1n} 0.948
+ {11*slot} 0.948 {11*slot+1n} 1.2 {12*slot} 1.2 {12*slot+1n} 0.54
+ {13*slot} 0.54 {13*slot+1n} 0.552 {14*slot} 0.552 {14*slot+1n} 0.548
+ {15*slot} 0.548 {15*slot+1n} 0.575)
Vheld heldsrc 0 pwl(0 1.325 {1*slot} 1.325 {1*slot+1n} 1.348 {2*slot} 1.348 {2*slot+1n} 1.352
+ {3*slot} 1.352 {3*slot+1n} 1.4 {4*slot} 1.4 {4*slot+1n} 1.6 {5*slot} 1.6 {5*slot+1n} 1.1
+ {6*slot} 1.1 {6*slot+1n} 1.1 {7*slot} 1.1 {7*slot+1n} 1.075 {8*slot} 1.075 {8*slot+1n} 0.96
+ {9*slot} 0.96 {9*slot+1n} 0.948 {10*slot} 0.948 {10*slot+1n} 0.952
+ {11*slot} 0.952 {11*slot+1n} 0.7 {12*slot} 0.7 {12*slot+1n} 0.56
+ {13*slot} 0.56 {13*slot+1n} 0.548 {14*slot} 0.548 {14*slot+1n} 0.552
+ {15*slot} 0.552 {15*slot+1n} 0.525)

* INP as the monitor drives VOUT in amplify: its 36 ns time constant
* (monitor_loop) behind about 2 pF
Rinp inpsrc inp 18k
XCinp inp 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1 m=1
Cwinp inp 0 20f

* INN as VHOLD: the monitor's sample switch and C_H
XMsamplen heldsrc sample inn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0 nrs=0 sa=0 sb=0 sd=0
XMsamplep inn sampleb heldsrc vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0 nrs=0 sa=0 sb=0 sd=0
XMinvp sampleb sample vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ nrd=0 nrs=0 sa=0 sb=0 sd=0
XMinvn sampleb sample 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0 nrs=0 sa=0 sb=0 sd=0
XCH inn 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1 m=1
Cwinn inn 0 20f

* controls and clock through the interface buffers: the sample for 1.5 us of
* each window, CMP_EN from the end of the sample part to an eighth of a period
* after the window ends, the clock rising a quarter period after each window
* boundary
Vsample smpsrc 0 pulse(0 {vdd} 0.1u 2n 2n 1.5u {slot})
Vcmpen cmpensrc 0 pulse(0 {vdd} {sample} 2n 2n {strobes * period + period / 8 - 2n} {slot})
Vclock clksrc 0 pulse(0 {vdd} {period / 4} 2n 2n {period / 2 - 2n} {period})
Xsample smpsrc 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
Xcmpen cmpensrc 0 0 vdd vdd cmp_en sky130_fd_sc_hd__buf_2
Xclk clksrc 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* block under test, CMP loaded by a sequencer input
Xcmp vdd 0 clk cmp_en inp inn cmp comparator
Xload cmp 0 0 vdd vdd cmpseen sky130_fd_sc_hd__buf_2

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(cmp_en) v(cmp) v(inpsrc) v(heldsrc)

* the post script counts pulses, wrong windows and the decision time at 4 mV
tran $&tstep $&tstop
wrdata comparator_10mhz.txt v(vdd) v(clk) v(cmp_en) v(cmp) v(inpsrc) v(heldsrc)

alterparam period=1u
alterparam strobes=8
reset
tran $&tstep $&tstop
wrdata comparator_1mhz.txt v(vdd) v(clk) v(cmp_en) v(cmp) v(inpsrc) v(heldsrc)
.endc
.end
