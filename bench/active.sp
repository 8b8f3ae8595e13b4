* Raivel active current, all blocks on as in the anodic phase with a 1 MHz strobe

* macro supplies, measured apart from the logic supply
Vdd vdd_src 0 {vdd}
Vdd_meas vdd_src vdd 0
Vdig vdig 0 {vdd}
Vcs vcs_src 0 {vcs}
Vvcs_meas vcs_src vcs_pin 0
Rbond_force vcs_pin vcs 0.3
Rbond_sense vcs_pin vcss 0.3
Vref vref_src 0 0.6
Rvref vref_src vref 1k
Cvref vref 0 10p

* real-time electrode, anodic current flows EA to EB inside the load
Cdl eb ndl 500n
Vel_meas ndl ndl_m 0
Rs ndl_m ea 2k

* static controls through logic buffers: anodic phase, code 63, trim 16
Vhi hi 0 {vdd}
Vlo lo 0 0
Rtrim4 hi trim4 1k
Rtrim3 lo trim3 1k
Rtrim2 lo trim2 1k
Rtrim1 lo trim1 1k
Rtrim0 lo trim0 1k
Xbuf_en hi 0 0 vdig vdig en sky130_fd_sc_hd__buf_4
Xbuf_b5 hi 0 0 vdig vdig b5 sky130_fd_sc_hd__buf_2
Xbuf_b4 hi 0 0 vdig vdig b4 sky130_fd_sc_hd__buf_2
Xbuf_b3 hi 0 0 vdig vdig b3 sky130_fd_sc_hd__buf_2
Xbuf_b2 hi 0 0 vdig vdig b2 sky130_fd_sc_hd__buf_2
Xbuf_b1 hi 0 0 vdig vdig b1 sky130_fd_sc_hd__buf_2
Xbuf_b0 hi 0 0 vdig vdig b0 sky130_fd_sc_hd__buf_2
Xbuf_cath lo 0 0 vdig vdig cath sky130_fd_sc_hd__buf_2
Xbuf_anod hi 0 0 vdig vdig anod sky130_fd_sc_hd__buf_2
Xbuf_short lo 0 0 vdig vdig short sky130_fd_sc_hd__buf_2
Xbuf_rst lo 0 0 vdig vdig mon_rst sky130_fd_sc_hd__buf_2
Xbuf_sample lo 0 0 vdig vdig sample sky130_fd_sc_hd__buf_2
Xbuf_cmp_en hi 0 0 vdig vdig cmp_en sky130_fd_sc_hd__buf_2

* 1 MHz strobe with 2 ns edges from a 50 ohm source
Vclk clk_src 0 pulse(0 {vdd} 100n 2n 2n 498n 1u)
Rclk clk_src clk_pad 50
Xclk_buf clk_pad 0 0 vdig vdig clk sky130_fd_sc_hd__buf_4
Ccmp_load cmp 0 5f

Xdut vdd 0 vcs vcss vref ea eb trim4 trim3 trim2 trim1 trim0
+ en b5 b4 b3 b2 b1 b0 cath anod short mon_rst sample cmp_en clk cmp raivel
.include $ROOT/spice/raivel.spice

* C_IN's mid node has no DC path, so the operating point needs its voltage (EN high, inverting node at VREF)
.ic v(xdut.xmon.cmid)={(vcs+0.6)/2}

.control
set num_threads=1
save i(vdd_meas) i(vvcs_meas) i(vel_meas)
tran 5n 30u
* ten strobe periods after 20 us of settling
meas tran i_vdd avg i(vdd_meas) from=20u to=30u
meas tran i_vcs avg i(vvcs_meas) from=20u to=30u
meas tran i_stim avg i(vel_meas) from=20u to=30u
let i_active_ua = abs(i_vdd + i_vcs - abs(i_stim)) * 1e6
let i_vdd_ua = abs(i_vdd) * 1e6
let i_vcs_extra_ua = (abs(i_vcs) - abs(i_stim)) * 1e6
let i_stim_ua = abs(i_stim) * 1e6
print i_active_ua i_vdd_ua i_vcs_extra_ua i_stim_ua
.endc
.end
