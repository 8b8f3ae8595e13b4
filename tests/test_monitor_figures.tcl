#!/usr/bin/env tclsh
# Known-answer checks of the figures that bench/monitor.sp and bench/monitor_rails.sp compute

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib.tcl]

set tmpdir [file join $root build tests monitor_figures]
file mkdir $tmpdir
set monitor [read_text [file join $root bench monitor.sp]]
set rails [read_text [file join $root bench monitor_rails.sp]]

# C_IN stress: the larger half is picked whichever half it is, and in its own case
set stress [lines_between $rails "let cin_a = " "meas tran cmid_max_v"]
proc rail_deck {peak_a peak_b at} {
    set a [expr {5.5 - $peak_a}]
    set b [expr {5.5 - $peak_a - $peak_b}]
    return "C_IN stress known answer
.subckt fake
Vcmid cmid 0 pwl(0 4 ${at}u 4 [expr {$at + 1}]u $a [expr {$at + 2}]u 4 360u 4)
Vinm inm 0 pwl(0 3 ${at}u 3 [expr {$at + 1}]u $b [expr {$at + 2}]u 3 360u 3)
.ends
Xmon fake
Vcss vcss 0 5.5
.control
tran 0.1u 360u
$::stress
.endc
.end"
}
set result [figures [string map [list \$::stress $stress] [rail_deck 4.4 2.0 100]]]
check "CINA larger, case b" {[near $result cin_max_v 4.4 0.05] && [near $result case_b_v 4.4 0.05] && [near $result case_a_v 1.5 0.05]}
set result [figures [string map [list \$::stress $stress] [rail_deck 1.0 4.6 300]]]
check "CINB larger, case f" {[near $result cin_max_v 4.6 0.05] && [near $result case_f_v 4.6 0.05] && [near $result cin_b_max_v 4.6 0.05]}

# Gain error: 2.0 at the start of the droop, 1.9 at its end, so 5%
set gain [lines_between $monitor "meas tran outa " "print gain_start gain_end gain_error_pct"]
proc gain_deck {late} {
    return "gain error known answer
Vcss vcss 0 pwl(0 5 3u 5 43u 4.65)
Bout vout 0 v = 0.6 + 2 * (5 - v(vcss)) - ([expr {2 - $late}]) * max(0, (5 - v(vcss)) - 0.30)
.control
tran 0.05u 45u
$::gain
.endc
.end"
}
set result [figures [string map [list \$::gain $gain] [gain_deck 1.9]]]
check "gain 2.0 then 1.9 gives 5%" {[near $result gain_start 2.0 0.01] && [near $result gain_end 1.9 0.01] && [near $result gain_error_pct 5.0 0.2]}
set result [figures [string map [list \$::gain $gain] [gain_deck 2.1]]]
check "rising gain is a magnitude too" {[near $result gain_error_pct 5.0 0.2]}

# The least saturation margin, wherever it sits
set pick [lines_between $monitor "let sat_margin_min_mv = " "print sat_margin_min_mv"]
set names {tail cascode1 cascode2 load1 load2 sink1 sink2}
foreach least $names {
    set lets {}
    foreach name $names {
        append lets "let ${name}_margin_mv = [expr {$name eq $least ? 57 : 200 + [lsearch $names $name]}]\n"
    }
    set result [figures "least margin\nR1 a 0 1\n.control\nop\n$lets$pick\n.endc\n.end"]
    check "least margin found at $least" {[near $result sat_margin_min_mv 57 0.001]}
}

# missing input
if {[catch {lines_between "* nothing here" "let cin_a = " "meas tran cmid_max_v"}]} {
    puts "ok   deck without the stress lines"
} else {
    puts "FAIL deck without the stress lines: no error"
    incr failures
}

if {$failures} {
    puts "$failures failed"
    exit 1
}
puts "all passed"
