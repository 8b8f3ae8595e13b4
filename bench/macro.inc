* Raivel macro in its bench rig: reference input, trim at code 16, logic buffers, clock buffer
* The deck drives the buffer inputs (s_en ... s_cmp_en), clk_pad, hi and lo (logic levels
* on the core rail), the supplies vdd, vdig, vcs and vcss, and loads ea and eb.

* reference voltage from a 1 kohm source
Vref vref_src 0 0.6
Rvref vref_src vref 1k
Cvref vref 0 10p

* trim code 16
Rtrim4 hi trim4 1k
Rtrim3 lo trim3 1k
Rtrim2 lo trim2 1k
Rtrim1 lo trim1 1k
Rtrim0 lo trim0 1k

* controls through logic buffers on their own rail
Xbuf_en s_en 0 0 vdig vdig en sky130_fd_sc_hd__buf_4
Xbuf_b5 s_b5 0 0 vdig vdig b5 sky130_fd_sc_hd__buf_2
Xbuf_b4 s_b4 0 0 vdig vdig b4 sky130_fd_sc_hd__buf_2
Xbuf_b3 s_b3 0 0 vdig vdig b3 sky130_fd_sc_hd__buf_2
Xbuf_b2 s_b2 0 0 vdig vdig b2 sky130_fd_sc_hd__buf_2
Xbuf_b1 s_b1 0 0 vdig vdig b1 sky130_fd_sc_hd__buf_2
Xbuf_b0 s_b0 0 0 vdig vdig b0 sky130_fd_sc_hd__buf_2
Xbuf_cath s_cath 0 0 vdig vdig cath sky130_fd_sc_hd__buf_2
Xbuf_anod s_anod 0 0 vdig vdig anod sky130_fd_sc_hd__buf_2
Xbuf_short s_short 0 0 vdig vdig short sky130_fd_sc_hd__buf_2
Xbuf_rst s_rst 0 0 vdig vdig mon_rst sky130_fd_sc_hd__buf_2
Xbuf_sample s_sample 0 0 vdig vdig sample sky130_fd_sc_hd__buf_2
Xbuf_cmp_en s_cmp_en 0 0 vdig vdig cmp_en sky130_fd_sc_hd__buf_2

* clock buffer; the comparator output sees a small wire load
Xclk_buf clk_pad 0 0 vdig vdig clk sky130_fd_sc_hd__buf_4
Ccmp_load cmp 0 5f

* device under test, the sink returned through its own bond wire
Rbond_sink vss_sink 0 0.3
Xdut vdd 0 vss_sink vcs vcss vref ea eb trim4 trim3 trim2 trim1 trim0
+ en b5 b4 b3 b2 b1 b0 cath anod short mon_rst sample cmp_en clk cmp raivel
