# Tests of the real-number model and its testbenches
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib.tcl]

set tmpdir [file join $root build tests model_pulse]
file mkdir $tmpdir
set model [file join $root model raivel_model.sv]
exec iverilog -g2012 -o [file join $tmpdir pulse.vvp] [file join $root model pulse_tb.sv] $model \
    [file join $root rtl raivel_seq.sv] 2>@1
exec iverilog -g2012 -o [file join $tmpdir staircase.vvp] [file join $root model staircase_tb.sv] $model 2>@1

# runs a testbench and returns its status and "name = number" figures
proc run {image params args} {
    set status [catch {exec vvp -n [file join $::tmpdir $image] +model_params=$params {*}$args 2>@1} output]
    set found {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set found $name $value
    }
    return [list $status $found $output]
}

proc pulse {case args} {
    lassign [run pulse.vvp [file join $::here cases model_$case.params] {*}$args] status found output
    if {$status != 0} {
        puts "FAIL $case: $output"
        incr ::failures
        return {}
    }
    return $found
}

proc near {found name want tolerance} {
    if {![dict exists $found $name]} {
        return 0
    }
    return [expr {abs([dict get $found $name] - $want) <= $tolerance}]
}

# Linear C_S, no output conductance, 1 mV hold pedestal, and TSKIP 0 from the
# formula. The monitor is released half a cycle into the 350-cycle cathodic
# phase, so the held droop is 349.5 cycles, and 0.71 more for the pedestal
# (0.5 mV at a gain of 2 against 0.7 mV a cycle). The first strobe past it
# comes 351 cycles into the anodic phase and ANOD falls 5 ns later: a charge
# ratio of 351.005 / 350 and -1.005 x 700 uA x 1 us / 500 nF on C_DL.
set found [pulse linear +pulses=1]
check "linear C_S: TSKIP [shown $found tskip], expected 0" {[near $found tskip 0 0]}
check "linear C_S: anodic cycles [shown $found anodic_cycles_last], expected 351" \
    {[near $found anodic_cycles_last 351 0]}
check "linear C_S: residual [shown $found residual_first_mv] mV, expected -1.407" \
    {[near $found residual_first_mv -1.407 1e-3]}
check "linear C_S: charge ratio [shown $found charge_ratio_first], expected 1.002871" \
    {[near $found charge_ratio_first 1.002871 2e-6]}

# At -4%/V the anodic droop runs lower on C_S, where the capacitance is
# larger, and over-counts 3.43 cycles of charge. The formula's TSKIP of 3
# (0.04 x 11.1 uV x 63 x 350^2, rounded) takes them out, and the bridge is on
# 351 cycles as with a linear C_S.
set found [pulse coefficient +pulses=1]
check "C_S at -4%/V: TSKIP [shown $found tskip], expected 3" {[near $found tskip 3 0]}
check "C_S at -4%/V: anodic cycles [shown $found anodic_cycles_last], expected 351" \
    {[near $found anodic_cycles_last 351 0]}
check "C_S at -4%/V: residual [shown $found residual_first_mv] mV, expected -1.407" \
    {[near $found residual_first_mv -1.407 1e-3]}
check "C_S at -4%/V: charge ratio [shown $found charge_ratio_first] within 0.5% of 1" \
    {[near $found charge_ratio_first 1.002871 2e-6] && [near $found charge_ratio_first 1 0.005]}

# At -12%/V the over-count is 10.29 cycles and the formula gives 10: 350
# cycles. Without the correction the bridge is on 361 cycles, 3.1% too long.
set found [pulse coefficient_12 +pulses=1]
check "C_S at -12%/V: TSKIP [shown $found tskip], expected 10" {[near $found tskip 10 0]}
check "C_S at -12%/V: anodic cycles [shown $found anodic_cycles_last], expected 350" \
    {[near $found anodic_cycles_last 350 0]}
check "C_S at -12%/V: charge ratio [shown $found charge_ratio_first] within 0.5% of 1" \
    {[near $found charge_ratio_first 1.000014 2e-6] && [near $found charge_ratio_first 1 0.005]}
set found [pulse coefficient_12 +pulses=1 +tskip=0]
check "C_S at -12%/V, TSKIP 0 given: TSKIP [shown $found tskip]" {[near $found tskip 0 0]}
check "C_S at -12%/V, TSKIP 0: anodic cycles [shown $found anodic_cycles_last], expected 361" \
    {[near $found anodic_cycles_last 361 0]}
check "C_S at -12%/V, TSKIP 0: charge ratio [shown $found charge_ratio_first], about 3% high" \
    {[near $found charge_ratio_first 1.031443 2e-6] && [near $found charge_ratio_first 1.03 0.005]}

# with 100 ms between pulses the short clears the first residual
set found [pulse linear +pulses=2 +period_us=100000]
check "short clears the first pulse" {[near $found vdl_last_end_mv -1.407 1e-3]}

# with 2 ms the carry adds, and the short decays with (R_S + 2 r_short) C_DL = 1.05 ms
set found [pulse linear +pulses=2 +period_us=2000]
check "carry of the first pulse" {[dict exists $found vdl_last_end_mv] && [dict get $found vdl_last_end_mv] < -1.45}
if {[dict exists $found short_held_us] && [dict exists $found vdl_last_end_mv]} {
    set want [expr {[dict get $found vdl_last_end_mv] * exp(-[dict get $found short_held_us] / 1050.0)}]
    check "short decay" {[near $found vdl_after_train_mv $want 1e-5]}
} else {
    check "short decay" 0
}

# staircase: the design weights, code 37 is bits 0, 2 and 5
set staircase [file join $tmpdir staircase.txt]
file delete $staircase
lassign [run staircase.vvp [file join $root model nominal.params] +out=$staircase] status
check "staircase runs" {$status == 0 && [file exists $staircase]}
set currents {}
if {[file exists $staircase]} {
    foreach line [split [string trim [read_text $staircase]] \n] {
        lappend currents [lindex $line 1]
    }
}
check "staircase has 64 codes" {[llength $currents] == 64}
check "staircase code 0" {[llength $currents] == 64 && abs([lindex $currents 0]) < 1e-15}
check "staircase code 37" {[llength $currents] == 64 && abs([lindex $currents 37] - 411.111e-6) < 1e-11}
check "staircase code 63" {[llength $currents] == 64 && abs([lindex $currents 63] - 700.000e-6) < 1e-11}

# parameter files that must be refused
foreach case {params_missing params_garbled params_absent params_no_delay params_zero_delay} {
    lassign [run pulse.vvp [file join $here cases model_$case.params] +pulses=1] status found
    check "refused: $case" {$status != 0 && ![dict exists $found residual_first_mv]}
}

if {$failures} {
    puts "$failures failed"
    exit 1
}
puts "all passed"
