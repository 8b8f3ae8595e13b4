# DNL and INL of the dnl testbench's code sweep, endpoint fit

proc fail {message} {
    puts stderr "linearity: $message"
    exit 1
}

if {[llength $argv] > 0} {
    set path [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) dnl_codes.txt]
} else {
    fail "no input: give a file or set SIGNOFF_DIR"
}
source [file join [file dirname [file normalize [info script]]] staircase.tcl]
set currents [read_staircase $path]

# endpoint fit
set first [lindex $currents 0]
set last [lindex $currents end]
set lsb [expr {($last - $first) / 63.0}]
if {!($lsb > 0)} {
    fail "full scale does not rise with the code (LSB $lsb)"
}

set dnl 0.0
set inl 0.0
set table {}
for {set code 1} {$code < 64} {incr code} {
    set step [expr {[lindex $currents $code] - [lindex $currents [expr {$code - 1}]]}]
    set code_dnl [expr {$step / $lsb - 1.0}]
    set code_inl [expr {([lindex $currents $code] - $first) / $lsb - $code}]
    set dnl [expr {max($dnl, abs($code_dnl))}]
    set inl [expr {max($inl, abs($code_inl))}]
    lappend table [format "%d %.6f %.6f" $code $code_dnl $code_inl]
}

# each code's DNL and INL, for the datasheet's plot
if {[llength $argv] > 1} {
    set file [open [lindex $argv 1] w]
    puts $file [join $table \n]
    close $file
}
puts [format "lsb_ua = %.5f" [expr {$lsb * 1e6}]]
puts [format "dnl_lsb = %.5f" $dnl]
puts [format "inl_lsb = %.5f" $inl]
