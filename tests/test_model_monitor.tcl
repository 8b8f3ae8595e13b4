#!/usr/bin/env tclsh
# Known-answer checks of the figures that model/monitor_fit.sp and model/bridge_fit.sp print

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib.tcl]

# Runs a deck; returns its figures and whether its log holds a line that
# model/fit.tcl takes for a failed run
proc run_deck {deck} {
    set path [file join $::tmpdir [incr ::decks].sp]
    set file [open $path w]
    puts $file $deck
    close $file
    set status [catch {exec ngspice -b $path 2>@1} log]
    set found {}
    set flagged [expr {$status != 0}]
    foreach line [split $log \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]
                && ![regexp -nocase {nan|inf} $value]} {
            dict set found $name $value
        }
        if {[regexp -nocase {^\s*error|failed!|timestep too small|singular matrix} $line]} {
            set flagged 1
        }
    }
    return [list $found $flagged]
}

set tmpdir [file join $root build tests model_monitor]
file delete -force $tmpdir
file mkdir $tmpdir
set monitor [lines_between [read_text [file join $root model monitor_fit.sp]] "meas tran released " "print trip_error_mv"]
set bridge [lines_between [read_text [file join $root model bridge_fit.sp]] "meas tran short_a " "print r_switch bridge_current_ua"]

# Monitor on ideal sources (times in us). VOUT leaves reset 5 mV above VREF and
# rises 1.95 times the 245 mV cathodic droop of VCSS, VHOLD holds it 3 mV low.
# In the anodic window VOUT - VHOLD ramps from -20 mV at 80 us by $slope
# mV/us and CMP crosses 0.9 V 5.5 ns after the strobe's clock edge at $decision
# (unless the last argument gives its own waveform). VCSS droops from
# 4.255 V at 47.05 us by $anodic mV up to 10 ns before that strobe.
proc monitor_deck {slope decision anodic {cmp ""}} {
    set before [expr {$decision - 0.01}]
    set low [expr {4.255 - $anodic / 1000.0}]
    set rate [expr {$anodic / ($before - 47.05)}]
    set end [expr {$low - $rate * (90 - $before) / 1000.0}]
    if {$cmp eq ""} {
        set cmp "0 0 ${decision}u 0 [expr {$decision + 0.005}]u 0 [expr {$decision + 0.006}]u 1.8 90u 1.8"
    }
    return "monitor fit known answer
Vref vref 0 0.6
Vcss vcss 0 pwl(0 4.5 2.1u 4.5 37.1u 4.255 47.05u 4.255 ${before}u $low 90u $end)
Bout vout 0 v = time < 40.5u ? 0.605 + 1.95 * (4.5 - v(vcss)) : time < 47u ? 0.605 : time < 80u ? 0.605 + (time - 47u) / 33u * 0.45475 : 1.05975 + $slope * 1e3 * (time - 80u)
Vhold vhold 0 pwl(0 0.6 38u 0.6 38.01u 1.07975 90u 1.07975)
Vclock clk inter pulse(0 1.8 80.3u 1n 1n 49n 100n)
Vinter inter 0 pwl(0 0 41.5u 0 41.501u 1.8 41.55u 1.8 41.551u 0 41.6u 0 41.601u 1.8 41.65u 1.8 41.651u 0 41.7u 0 41.701u 1.8 41.75u 1.8 41.751u 0)
Vcmp cmp 0 pwl($cmp)
.control
set num_threads=1
tran 2n 84u 0 2n
$::monitor
.endc
.end"
}

# Trip at the strobe of 82.3 us with 1 mV a strobe: VOUT - VHOLD is 1.905 mV
# and 2.905 mV 10 ns before the strobes ahead and at the trip. The anodic
# droop is 4 mV short of the cathodic one, so -8 mV on C_DL.
lassign [run_deck [monitor_deck 10 82.3005 241]] result flagged
check "monitor_offset = [shown $result monitor_offset], expected 5 mV" {[near $result monitor_offset 0.005 1e-5]}
check "monitor_gain = [shown $result monitor_gain], expected 1.95" {[near $result monitor_gain 1.95 1e-3]}
check "hold_pedestal = [shown $result hold_pedestal], expected -3 mV" {[near $result hold_pedestal -0.003 1e-5]}
check "comparator_offset = [shown $result comparator_offset], expected 2.405 mV" {[near $result comparator_offset 2.405e-3 2e-5]}
check "comparator_step = [shown $result comparator_step], expected 1 mV" {[near $result comparator_step 1e-3 2e-5]}
check "trip_error_mv = [shown $result trip_error_mv], expected -8" {[near $result trip_error_mv -8 0.02]}
check "comparator_delay = [shown $result comparator_delay], expected 5.5 ns" {[near $result comparator_delay 5.5e-9 0.05e-9]}
check "no failure in the log" {!$flagged}

# a negative offset, 2 mV a strobe, an anodic droop 3 mV past the cathodic
# one, and CMP at 0.9 V 11.5 ns after the strobe
lassign [run_deck [monitor_deck 20 80.9005 248 "0 0 80.9115u 0 80.9125u 1.8 90u 1.8"]] result flagged
check "comparator_offset = [shown $result comparator_offset], expected -3.19 mV" {[near $result comparator_offset -3.19e-3 2e-5]}
check "comparator_delay = [shown $result comparator_delay], expected 11.5 ns" {[near $result comparator_delay 11.5e-9 0.05e-9]}
check "comparator_step = [shown $result comparator_step], expected 2 mV" {[near $result comparator_step 2e-3 2e-5]}
check "trip_error_mv = [shown $result trip_error_mv], expected +6" {[near $result trip_error_mv 6 0.02]}
check "no failure in the log" {!$flagged}

# CMP set at the first strobe of the anodic window: flagged in the log
lassign [run_deck [monitor_deck 10 80.3005 241]] result flagged
check "CMP high at the first strobe is flagged" {$flagged}

# CMP never set, or set at a strobe of the interphase: no comparator figure, or flagged
lassign [run_deck [monitor_deck 10 82.3005 241 "0 0 90u 0"]] result flagged
check "CMP never set: comparator_offset [shown $result comparator_offset], flagged $flagged" \
    {$flagged || ![dict exists $result comparator_offset]}
lassign [run_deck [monitor_deck 10 82.3005 241 "0 0 41.505u 0 41.506u 1.8 90u 1.8"]] result flagged
check "CMP set in the interphase: comparator_offset [shown $result comparator_offset], flagged $flagged" \
    {$flagged || ![dict exists $result comparator_offset]}

# Bridge on ideal sources: 10 uA raise EA by 0.5 mV and EB by 0.4 mV in the
# short, and 700 uA drop 28 mV across PB and 35 mV across NA.
proc bridge_deck {current {sink 1.0}} {
    set a [expr {1.0 + 0.035}]
    return "bridge fit known answer
Vvcs vcs 0 4.5
Vea ea 0 pwl(0 0.5m 2u 0.5m 2.05u 0 3u 0 3.1u $a 12u $a)
Veb eb 0 pwl(0 0.4m 2u 0.4m 2.05u 0 3u 0 3.1u 4.472 12u 4.472)
Vsink sink 0 $sink
Vel_meas el_meas ea 0
Iel 0 el_meas pwl(0 0 3u 0 3.1u $current 12u $current)
.control
set num_threads=1
tran 10n 12u 0 10n
$::bridge
.endc
.end"
}
lassign [run_deck [bridge_deck 700u]] result flagged
check "r_short = [shown $result r_short], expected 45 ohm" {[near $result r_short 45 0.01]}
check "r_switch = [shown $result r_switch], expected 45 ohm" {[near $result r_switch 45 0.01]}
check "bridge_current_ua = [shown $result bridge_current_ua], expected 700" {[near $result bridge_current_ua 700 0.01]}
lassign [run_deck [bridge_deck -350u 1.014]] result flagged
check "current of either sign: r_switch = [shown $result r_switch], expected 70 ohm" \
    {[near $result r_switch 70 0.01] && [near $result bridge_current_ua 350 0.01]}

# no current in the cathodic phase: no finite r_switch
lassign [run_deck [bridge_deck 0]] result flagged
check "no current: r_switch [shown $result r_switch], flagged $flagged" {![dict exists $result r_switch]}

# missing input
foreach {name text first last} [list monitor_fit.sp "* nothing here" "meas tran released " "print trip_error_mv" \
        bridge_fit.sp [string map {"print r_switch" "* print r_switch"} [read_text [file join $root model bridge_fit.sp]]] \
        "meas tran short_a " "print r_switch bridge_current_ua"] {
    if {[catch {lines_between $text $first $last}]} {
        puts "ok   $name without its measuring lines is refused"
    } else {
        puts "FAIL $name without its measuring lines: no error"
        incr failures
    }
}

if {$failures} {
    puts "$failures failed"
    exit 1
}
puts "all passed"
