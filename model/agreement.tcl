# Largest difference between the model's staircase and the transistors', in LSB of the transistors' own full scale
# usage: tclsh model/agreement.tcl TRANSISTOR_STAIRCASE MODEL_STAIRCASE

proc fail {message} {
    puts stderr "agreement: $message"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] .. bench post staircase.tcl]

if {[llength $argv] != 2} {
    fail "usage: agreement.tcl TRANSISTOR_STAIRCASE MODEL_STAIRCASE"
}
set transistors [read_staircase [lindex $argv 0]]
set model [read_staircase [lindex $argv 1]]

set lsb [expr {([lindex $transistors end] - [lindex $transistors 0]) / 63.0}]
if {!($lsb > 0)} {
    fail "transistor full scale does not rise with the code (LSB $lsb)"
}

# worst code
set worst 0.0
set worst_code 0
for {set code 0} {$code < 64} {incr code} {
    set error [expr {abs([lindex $model $code] - [lindex $transistors $code]) / $lsb}]
    if {$error > $worst} {
        set worst $error
        set worst_code $code
    }
}
puts [format "lsb_ua = %.5f" [expr {$lsb * 1e6}]]
puts [format "code_error_lsb = %.5f" $worst]
puts "worst_code = $worst_code"
