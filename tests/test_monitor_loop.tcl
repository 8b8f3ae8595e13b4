#!/usr/bin/env tclsh
# Known-answer checks of the loop-gain arithmetic in bench/monitor_loop.sp

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib.tcl]

# The first Tian formula of a deck, which reads plots ac1 and ac2
proc formula {text} {
    if {![regexp -line {^let t = (.*ac1\.i\(vprobe\).*)$} $text -> body]} {
        error "no loop-gain formula found"
    }
    return "let t = $body"
}

# The lines that choose the worse of the two margins
proc pick {text} {
    if {![regexp {\n(let pm_deg = pmopen\n.*?\nprint ugf_mhz)\n} $text -> body]} {
        error "no worst-margin pick found"
    }
    return $body
}

set tmpdir [file join $root build tests monitor_loop]
file mkdir $tmpdir
set bench [read_text [file join $root bench monitor_loop.sp]]
set ideal [read_text [file join $root tests cases loop_ideal.sp]]

# T = 50 at low frequency with one pole, so 50 x 318 kHz = 15.9 MHz and 90 degrees
proc known_answer {formula} {
    set result [figures [string map [list @FORMULA@ $formula] $::ideal]]
    foreach name {tdc fu pm} {
        if {![dict exists $result $name]} {
            return 0
        }
    }
    expr {abs([dict get $result tdc] - 50) < 0.5 && abs([dict get $result fu] - 15.9e6) < 0.8e6
          && abs([dict get $result pm] - 90) < 3}
}

check "ideal loop: 50, 15.9 MHz, 90 degrees" {[known_answer [formula $bench]]}

# slips in the formula must fail the same known answer
set tian [formula $bench]
check "overall sign swapped is caught" {![known_answer [string map {"let t = -1 /" "let t = 1 /"} $tian]]}
check "factor 2 dropped is caught" {![known_answer [string map {"2 * (" "("} $tian]]}
check "inner sign swapped is caught" {![known_answer [string map {"- ac1.v(loopend)" "+ ac1.v(loopend)"} $tian]]}

# the worse margin is picked in either order, with its own unity-gain frequency
set picker [read_text [file join $root tests cases pick_worst.sp]]
set result [figures [string map [list @OPEN@ 55 @HOLD@ 70 @PICK@ [pick $bench]] $picker]]
check "open loop worse" {[dict get $result pm_deg] == 55 && [dict get $result ugf_mhz] == 1}
set result [figures [string map [list @OPEN@ 70 @HOLD@ 55 @PICK@ [pick $bench]] $picker]]
check "hold loop worse" {[dict get $result pm_deg] == 55 && [dict get $result ugf_mhz] == 2}

# missing or garbled input
expect_error "deck without a formula" {formula "* nothing here"}
expect_error "deck without a pick" {pick "* nothing here"}
expect_error "garbled formula stops ngspice" {
    set result [figures [string map [list @FORMULA@ "let t = -1 / (1 - 1 / (2 * (ac1.i(vprobe) * v(loopend) -"] $ideal]]
    dict get $result tdc
}

if {$failures} {
    puts "$failures failed"
    exit 1
}
puts "all passed"
