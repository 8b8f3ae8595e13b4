* Raivel whole circuit, cut to its includes

.param vdd=1.8
.include $ROOT/bench/macro.inc

.control
tran 1n 1u
.endc
.end
