Raivel model fit: the transistors' own staircase, ref and sink_array, every code at a 2 V sink

.param rlogic=1k
.param trim=16

Vdd VDD 0 {vdd}
Ven ENS 0 {vdd}
Vt4 TS4 0 {vdd}
Vt3 TS3 0 0
Vt2 TS2 0 0
Vt1 TS1 0 0
Vt0 TS0 0 0

* the code counts up once every tcode, each bit a square wave of its own period
.param tcode=2u
Vb5 BS5 0 pulse(0 {vdd} {32*tcode} 20n 20n {32*tcode-20n} {64*tcode})
Vb4 BS4 0 pulse(0 {vdd} {16*tcode} 20n 20n {16*tcode-20n} {32*tcode})
Vb3 BS3 0 pulse(0 {vdd} {8*tcode} 20n 20n {8*tcode-20n} {16*tcode})
Vb2 BS2 0 pulse(0 {vdd} {4*tcode} 20n 20n {4*tcode-20n} {8*tcode})
Vb1 BS1 0 pulse(0 {vdd} {2*tcode} 20n 20n {2*tcode-20n} {4*tcode})
Vb0 BS0 0 pulse(0 {vdd} {1*tcode} 20n 20n {1*tcode-20n} {2*tcode})

.include bench/ref_rig.inc
.include bench/ref_nodeset.inc

* more Newton iterations for the operating point (itl1 and itl2 act on the DC solution only)
.option itl1=400 itl2=400

.control
set num_threads=1
tran 20n 128u

* current near the end of each code's slot, after its transition has settled
let isink = vector(64)
let code = 0
while code < 64
  let tsample = (code + 0.9) * 2u
  meas tran isample find i(vsink) at=$&tsample
  let isink[code] = -isample
  let isample = 0
  let code = code + 1
end
setplot new
let codes = vector(64)
let isink = tran1.isink
setscale codes
wrdata staircase.txt isink
.endc
.end
