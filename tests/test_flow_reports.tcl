#!/usr/bin/env tclsh
# Known-answer checks of the report parsing in flow/run.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib.tcl]
source [file join $root flow run.tcl]

proc case {name} {
    return [read_text [file join $::root tests cases flow_$name.txt]]
}

proc slack {slacks check corner} {
    return [dict get $slacks [list $check $corner]]
}

proc refused {what script} {
    if {[catch {uplevel 1 $script} message]} {
        puts "ok   $what is refused ($message)"
    } else {
        puts "FAIL $what was accepted ($message)"
        incr ::failures
    }
}

# a report of the flow, worst path first, in the middle and last
set slacks [corner_slacks [case slack_known]]
check "setup at slow is 8.447" {[slack $slacks setup slow] == 8.447}
check "hold at slow is 0.376" {[slack $slacks hold slow] == 0.376}
check "setup at fast is 9.522" {[slack $slacks setup fast] == 9.522}
check "hold at fast is 0.112" {[slack $slacks hold fast] == 0.112}

# fast before slow, a violated hold kept negative
set slacks [corner_slacks [case slack_fast_first]]
check "setup at fast is 12.25" {[slack $slacks setup fast] == 12.25}
check "hold at fast is 0.2" {[slack $slacks hold fast] == 0.2}
check "setup at slow is 7.5" {[slack $slacks setup slow] == 7.5}
check "hold at slow is -0.052" {[slack $slacks hold slow] == -0.052}

foreach name {wrong_corner wrong_type missing no_paths garbled} {
    refused "slack report $name" { corner_slacks [case slack_$name] }
}
refused "a missing slack report" { corner_slacks [case slack_absent] }

# the router's last pass counts, not its least or its first
check "clean route has 0 violations" {[route_violations [case route_clean]] == 0}
check "route left with 5 violations" {[route_violations [case route_left]] == 5}
refused "an unfinished route" { route_violations [case route_unfinished] }
refused "a garbled route count" { route_violations [case route_garbled] }
refused "a missing route log" { route_violations [case route_absent] }

# derates
check "5% derates pass" {[catch {check_derates [case derate_kept]}] == 0}
refused "an SDC without derates" { check_derates [case derate_none] }
refused "2% derates" { check_derates [case derate_weak] }

if {$failures} {
    puts "$failures failed"
    exit 1
}
