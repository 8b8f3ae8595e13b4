* Raivel whole circuit, cut to its includes

.param vdd=1.8
.include $ROOT/bench/macro.inc
.include $ROOT/spice/raivel.spice

.control
tran 1n 1u
.endc
.end
