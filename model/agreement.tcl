# Largest difference between the model's staircase and the transistors', in LSB of the transistors' own full scale
# usage: tclsh model/agreement.tcl TRANSISTOR_STAIRCASE MODEL_STAIRCASE

proc fail {message} {
    puts stderr "agreement: $message"
    exit 1
}

# 64 lines of code and current, codes 0 to 63 in order
proc read_staircase {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set currents {}
    foreach line $lines {
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            fail "$path: expected code and current, got '$line'"
        }
        lassign $fields code current
        if {![string is double -strict $code] || ![string is double -strict $current]
                || [regexp -nocase {nan|inf} $current]} {
            fail "$path: not a finite number in '$line'"
        }
        if {abs($code - [llength $currents]) > 1e-6} {
            fail "$path: code $code out of order, expected [llength $currents]"
        }
        lappend currents $current
    }
    if {[llength $currents] != 64} {
        fail "$path: expected 64 codes, found [llength $currents]"
    }
    return $currents
}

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
