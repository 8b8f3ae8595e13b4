* compliance: trimmed full scale from a 2 V sink down to 0.8 V

.include trim_search.inc

* saturation probes: a unit and a PMOS copy biased exactly as in the cells
XPU PUD IREF 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2.7 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
Vpu PUD 0 1
XPP 0 xref.pg VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
Ecs PCS 0 xsink.um5 0 1
XPC PUD ICASC PCS 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=36 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 nrd=0 nrs=0 sa=0 sb=0 sd=0

.control
* sweep the sink at the corner's supply and temperature
dc vsink 2 0.8 -0.05
let isink = -i(vsink)
let fs_change_pct = vecmax(abs(isink/isink[0] - 1))*100
print fs_change_pct

* saturation margins at 0.8 V
alter vsink dc = 0.8
op
let unit_vds = vecmin(v(xsink.um0))
foreach group 1 2 3 4 5 m
  let unit_vds = min(unit_vds, v(xsink.um$group))
end
let unit_margin = unit_vds - @m.xpu.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let cascode_margin = 0.8 - v(xsink.um5) - @m.xpc.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let copy_vsd = min(v(vdd) - v(iref), v(vdd) - v(icasc))
let copy_vsd = min(copy_vsd, v(vdd) - v(ibias))
let copy_vsd = min(copy_vsd, v(vdd) - v(xref.t0))
let copy_margin = copy_vsd - @m.xpp.msky130_fd_pr__pfet_01v8[vdsat]
let icasc_v = v(icasc)
print unit_margin cascode_margin copy_margin icasc_v
let sat_margin_min_mv = min(min(unit_margin, cascode_margin), copy_margin)*1000
print sat_margin_min_mv
.endc
.end
