#!/usr/bin/env tclsh
# Every figure on bench/pulse.sp's print lines comes out as "name = value"

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib.tcl]

set pulse [deck_test pulse_print pulse.sp]
set printing [lines_between $pulse "print residual_mv " "  print budget_sum "]

# Each printed name gets a value of its own, from a .csparam where the bench
# sets it so and from a let otherwise, as the bench's control section does.
# ngspice puts the plot's name before every vector (const.x, op1.y) on a
# print line that mixes plots, and neither the budget script nor these tests
# read such lines as figures.
# the budget's own print line stands in an if block of its own
set names {}
set prints {}
foreach line [split $printing \n] {
    set line [string trim $line]
    if {$line eq "if crossing_found"} {
        continue
    }
    if {![regexp {^print (.+)$} $line -> list]} {
        error "not a print line: $line"
    }
    lappend names {*}$list
    lappend prints $line
}
set params ""
set lets ""
set index 0
foreach name $names {
    set value [expr {[incr index] + 0.25}]
    dict set expected $name $value
    if {[regexp -line "^\\.csparam $name=" $pulse]} {
        append params ".csparam $name=$value\n"
    } else {
        append lets "let $name = $value\n"
    }
}
check "the print lines hold [llength $names] names" {[llength $names] > 20}

set result [figures "pulse print lines
${params}R1 a 0 1k
V1 a 0 1
.control
set num_threads=1
op
$lets[join $prints \n]
.endc
.end"]

set missing {}
dict for {name value} $expected {
    if {![near $result $name $value 1e-6]} {
        lappend missing $name
    }
}
check "every printed figure as name = value (missing: [join $missing {, }])" {![llength $missing]}

if {$failures} {
    puts "$failures failed"
    exit 1
}
puts "all passed"
