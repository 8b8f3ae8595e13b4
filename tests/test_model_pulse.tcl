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

# Linear C_S, no output conductance, 1 mV hold pedestal: the anodic droop passes
# the held one (0.5 mV up) in the 351st strobe, so the bridge is on 352 cycles,
# two more than the cathodic phase: -2 x 700 uA x 1 us / 500 nF
set found [pulse linear +pulses=1]
check "linear C_S: anodic cycles" {[near $found anodic_cycles_last 352 0]}
check "linear C_S: residual -2.8 mV" {[near $found residual_first_mv -2.8 1e-3]}

# At -4%/V, 245 nC take C_S to 4.25619 V; the anodic droop to 4.01188 V needs
# 247.89 nC, 354.13 cycles, so the bridge is on 356 cycles
set found [pulse coefficient +pulses=1]
check "C_S at -4%/V: anodic cycles" {[near $found anodic_cycles_last 356 0]}
check "C_S at -4%/V: residual -8.4 mV" {[near $found residual_first_mv -8.4 1e-3]}

# with 100 ms between pulses the short clears the first residual
set found [pulse linear +pulses=2 +period_us=100000]
check "short clears the first pulse" {[near $found vdl_last_end_mv -2.8 1e-3]}

# with 2 ms the carry adds, and the short decays with (R_S + 2 r_short) C_DL = 1.05 ms
set found [pulse linear +pulses=2 +period_us=2000]
check "carry of the first pulse" {[dict exists $found vdl_last_end_mv] && [dict get $found vdl_last_end_mv] < -2.85}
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
foreach case {params_missing params_garbled params_absent} {
    lassign [run pulse.vvp [file join $here cases model_$case.params] +pulses=1] status found
    check "refused: $case" {$status != 0 && ![dict exists $found residual_first_mv]}
}

if {$failures} {
    puts "$failures failed"
    exit 1
}
puts "all passed"
