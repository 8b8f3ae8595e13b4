* trim_curve: full scale into a 2 V sink at every trim code, 27 C

.param rlogic=1k
.param trim=0
.param code=63

Vdd VDD 0 {vdd}
Ven ENS 0 {vdd}
.include ref_codes.inc
Xref VDD 0 EN VREF T4 T3 T2 T1 T0 IREF ICASC IBIAS ref
.include ref_rig.inc
.include ref_nodeset.inc

.control
let fs_ua = vector(32)
let step = 0
while step < 32
  alterparam trim = $&step
  reset
  op
  let fs_ua[step] = -i(vsink) * 1e6
  let step = step + 1
end

* span of the trim, in % of the middle code
let fs_trim0_ua = fs_ua[0]
let fs_trim16_ua = fs_ua[16]
let fs_trim31_ua = fs_ua[31]
let trim_low_pct = (fs_ua[0] / fs_ua[16] - 1) * 100
let trim_high_pct = (fs_ua[31] / fs_ua[16] - 1) * 100
print fs_trim0_ua fs_trim16_ua fs_trim31_ua trim_low_pct trim_high_pct

setplot new
let trims = vector(32)
let fs_curve_ua = const.fs_ua
setscale trims
wrdata trim_curve.txt fs_curve_ua
.endc
.end
