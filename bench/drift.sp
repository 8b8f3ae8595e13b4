* drift: trim at 1.8 V and 27 C, full scale at 0 C and 70 C

.include trim_search.inc

.control
* trimmed full scale at the row's supply, 27 C and both ends of the range
option temp = 27
op
let fs_27 = -i(vsink)
set fs_27 = "$&fs_27"
option temp = 0
op
let change_cold = abs(-i(vsink)/$fs_27 - 1)*100
set change_cold = "$&change_cold"
option temp = 70
op
let change_hot = abs(-i(vsink)/$fs_27 - 1)*100
set change_hot = "$&change_hot"
let drift_pct = max($change_cold, $change_hot)
print drift_pct
.endc
.end
