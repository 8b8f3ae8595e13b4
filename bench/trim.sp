* trim: trim search at 1.8 V and 27 C, full scale at the row's supply

.include trim_search.inc

.control
* trimmed full scale at the row's supply and 27 C
option temp = 27
op
let fs_error_pct = abs(-i(vsink)/700e-6 - 1)*100
print fs_error_pct

* untrimmed full scale at the middle code
alterparam trim = 16
reset
option temp = 27
op
let pretrim_error_pct = (-i(vsink)/700e-6 - 1)*100
print pretrim_error_pct
.endc
.end
