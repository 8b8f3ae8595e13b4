* Trim and code bits as DC levels on the core rail, from the parameters trim
* and code; EN is the deck's own

Vt4 TS4 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
Vt3 TS3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
Vt2 TS2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
Vt1 TS1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
Vt0 TS0 0 {vdd*(trim-2*floor(trim/2))}
Vb5 BS5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vb4 BS4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vb3 BS3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vb2 BS2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb1 BS1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb0 BS0 0 {vdd*(code-2*floor(code/2))}
