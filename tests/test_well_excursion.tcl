#!/usr/bin/env tclsh
# Known-answer checks of the shifter well excursion that bench/hbridge.sp prints

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib.tcl]

set hbridge [read_text [file join $root bench hbridge.sp]]
if {![regexp {\n(let well_excursion = 0\n.*?\nprint well_excursion_mv)\n} $hbridge -> block]} {
    puts "FAIL no well-excursion block in bench/hbridge.sp"
    exit 1
}

# A deck whose six shifter nodes are sources; waves maps a node to its pwl
# points, the others sit at 0 V (X, XB) or at VCS (IDLE)
proc excursion_deck {waves} {
    set deck "well excursion test\nVvcs vcs 0 5\n"
    set number 0
    foreach node {xdut.xlc.x xdut.xlc.xb xdut.xlc.idle xdut.xla.x xdut.xla.xb xdut.xla.idle} {
        set level [expr {[string match *idle $node] ? 5 : 0}]
        set wave [expr {[dict exists $waves $node] ? "pwl([dict get $waves $node])" : $level}]
        append deck "V[incr number] $node 0 $wave\n"
    }
    append deck ".control\ntran 10n 3u\n$::block\n.endc\n.end\n"
    return $deck
}

proc excursion {waves} {
    set result [figures [excursion_deck $waves]]
    if {![dict exists $result well_excursion_mv]} { error "no well_excursion_mv printed" }
    return [dict get $result well_excursion_mv]
}

set tmpdir [file join $root build tests well_excursion]
file mkdir $tmpdir

set value [excursion {xdut.xlc.x {0 0 1u -0.2 2u 0}}]
check "200 mV below VSS on X reads 200 mV ($value)" {abs($value - 200) < 1}
set value [excursion {xdut.xla.idle {0 5 1u 5.3 2u 5}}]
check "300 mV above VCS on IDLE reads 300 mV ($value)" {abs($value - 300) < 1}
set value [excursion {xdut.xla.x {0 0 1u -0.3 2u 0} xdut.xlc.idle {0 5 1u 5.1 2u 5}}]
check "the larger of 300 below and 100 above ($value)" {abs($value - 300) < 1}
set value [excursion {xdut.xla.x {0 0 1u -0.1 2u 0} xdut.xlc.idle {0 5 1u 5.3 2u 5}}]
check "the larger of 100 below and 300 above ($value)" {abs($value - 300) < 1}
set value [excursion {}]
check "nodes on their rails read 0 ($value)" {abs($value) < 1e-6}

# a deck that lacks one of the nodes must fail the 300 mV row
set deck [string map {"V6 xdut.xla.idle 0 5" ""} [excursion_deck {}]]
if {[catch {figures $deck} result] || ![dict exists $result well_excursion_mv]
        || [dict get $result well_excursion_mv] > 300} {
    puts "ok   a missing node fails the row"
} else {
    puts "FAIL a missing node still gave [dict get $result well_excursion_mv]"
    incr failures
}

if {$failures} {
    puts "$failures failed"
    exit 1
}
puts "all passed"
