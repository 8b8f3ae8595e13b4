#!/usr/bin/env tclsh
# Known-answer checks of trip_to_off_cycles, strobe_to_off_cycles,
# hold_droop_mv and hold_change_mv in bench/pulse.sp

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib.tcl]

set pulse [deck_test pulse_figures pulse.sp]

# the figures and the lines they stand on: electrode current, threshold,
# phase edges, cathodic current
proc measuring_lines {text} {
    return [join [list \
        [lines_between $text "let vdl = " "let td_edge = "] \
        [lines_between $text "meas tran t_c1 " "meas tran t_s2 "] \
        [lines_between $text "meas tran i_cath " "meas tran i_cath "] \
        [lines_between $text "* decision to bridge off, in clock cycles" "meas tran vhold_end "] \
        [lines_between $text "let trip_to_off_cycles = " "let strobe_to_off_cycles = "] \
        [lines_between $text "print trip_to_off_cycles " "print trip_to_off_cycles "]] \n]
}
set measuring [measuring_lines $pulse]

# Two biphasic pulses on ideal sources, 100 ns clock (times in us). Pulse 2:
# cathodic 12 to 14 at +700 uA, sample ends at 13.9, anodic from 15 at
# -700 uA, bridge opening at $off so the current falls through 350 uA at
# $off + 0.05. $cmp and $hold are PWL points of CMP and VHOLD. CLK rises
# through 0.9 V at 21 ns past every 100 ns, on $clk_node.
proc pulse_deck {cmp hold off {clk_node clk} {cmp_node cmp}} {
    set ramp_end [expr {$off + 0.1}]
    set close [expr {max(25, $off + 1)}]
    return "pulse figures known answer
.csparam tclk=100n
.csparam rs_ohm=2000
.subckt fake
Vhold vhold 0 pwl($hold)
.ends
Xdut fake
Vdd vdd_src 0 1.8
Vea ea 0 0
Veb eb 0 0
Vndl ndl 0 pwl(0 0 1.9u 0 1.91u 1.4 4.1u 1.4 4.11u 0 4.9u 0 4.91u -1.4 7u -1.4 7.01u 0
+ 11.9u 0 11.91u 1.4 14.1u 1.4 14.11u 0 14.9u 0 14.91u -1.4 ${off}u -1.4 ${ramp_end}u 0 ${close}u 0)
Vcath cath 0 pwl(0 0 2u 0 2.01u 1.8 4u 1.8 4.01u 0 12u 0 12.01u 1.8 14u 1.8 14.01u 0 25u 0)
Vanod anod 0 pwl(0 0 5u 0 5.01u 1.8 7u 1.8 7.01u 0 15u 0 15.01u 1.8 ${off}u 1.8 [expr {$off + 0.01}]u 0 ${close}u 0)
Vshort short 0 pwl(0 0 8u 0 8.01u 1.8 9u 1.8 9.01u 0 20u 0 20.01u 1.8 21u 1.8 21.01u 0 25u 0)
Vsample sample 0 pwl(0 0 3.5u 0 3.51u 1.8 3.9u 1.8 3.91u 0 13.5u 0 13.51u 1.8 13.9u 1.8 13.91u 0 25u 0)
Vcmp $cmp_node 0 pwl($cmp)
Vclk $clk_node 0 pulse(0 1.8 20n 2n 2n 48n 100n)
.control
set num_threads=1
tran 5n 25u 0 5n
$::measuring
.endc
.end"
}

# CMP pulses of 50 ns at the given times (us), with one in pulse 1's anodic phase
proc cmp_pulses {args} {
    set points "0 0"
    foreach at [concat 6.5 $args] {
        append points " ${at}u 0 [expr {$at + 0.005}]u 1.8 [expr {$at + 0.05}]u 1.8 [expr {$at + 0.055}]u 0"
    }
    return "$points 25u 0"
}

# VHOLD: 0.8 V, a 50 mV pedestal that settles to 40 mV within a cycle of the
# sample's end, a linear droop of $droop mV up to $end, then a kick to
# 1.21 V after the trip at $trip
proc hold_wave {droop end trip} {
    set low [expr {0.84 - $droop / 1000.0}]
    return "0 0.8 13.9u 0.8 13.92u 0.85 14u 0.84 ${end}u $low ${trip}u $low [expr {$trip + 0.02}]u 1.21 25u 1.21"
}

# One CMP rise through 0.9 V at 17.0025, falling at 17.0525, current through
# half at 17.35: 3.475 cycles. The droop starts a cycle after the sample's
# 13.905 crossing, 5 ns into the ramp. The deciding strobe is the CLK rise
# at 16.921: 4.29 cycles to the bridge off. The CLK rise after the decision
# would give 3.29, and the last CLK rise of the anodic phase a negative count.
set result [figures [pulse_deck [cmp_pulses 17.0] [hold_wave 12 16.97 17.0] 17.3]]
check "trip_to_off_cycles = [shown $result trip_to_off_cycles], expected 3.475" {[near $result trip_to_off_cycles 3.475 0.01]}
check "strobe_to_off_cycles = [shown $result strobe_to_off_cycles], expected 4.29" {[near $result strobe_to_off_cycles 4.29 0.01]}
check "hold_droop_mv = [shown $result hold_droop_mv], expected 11.98 (pedestal and kick left out)" {[near $result hold_droop_mv 11.98 0.05]}
check "hold_change_mv = [shown $result hold_change_mv], expected -11.98" {[near $result hold_change_mv -11.98 0.05]}

# CLK and CMP on each other's nodes: the last "CMP" rise is the clock's at
# 24.921, after which the current never falls, so 4.29 must not appear
set result [figures [pulse_deck [cmp_pulses 17.0] [hold_wave 12 16.97 17.0] 17.3 cmp clk]]
check "CLK and CMP swapped: strobe_to_off_cycles = [shown $result strobe_to_off_cycles], not 4.29" \
    {![near $result strobe_to_off_cycles 4.29 0.5]}

# a longer gap and a smaller droop, so neither figure is a constant
set result [figures [pulse_deck [cmp_pulses 16.8] [hold_wave 5 16.77 16.8] 17.6]]
check "trip_to_off_cycles = [shown $result trip_to_off_cycles], expected 8.475" {[near $result trip_to_off_cycles 8.475 0.01]}
check "strobe_to_off_cycles = [shown $result strobe_to_off_cycles], expected 9.29" {[near $result strobe_to_off_cycles 9.29 0.01]}
check "hold_droop_mv = [shown $result hold_droop_mv], expected 4.991" {[near $result hold_droop_mv 4.991 0.05]}
check "hold_change_mv = [shown $result hold_change_mv], expected -4.991" {[near $result hold_change_mv -4.991 0.05]}

# VHOLD rising by 6 mV: the same size as a droop, the other sign as a change
set result [figures [pulse_deck [cmp_pulses 16.8] [hold_wave -6 16.77 16.8] 17.6]]
check "rising VHOLD: hold_droop_mv = [shown $result hold_droop_mv], expected 5.989" {[near $result hold_droop_mv 5.989 0.05]}
check "rising VHOLD: hold_change_mv = [shown $result hold_change_mv], expected +5.989" {[near $result hold_change_mv 5.989 0.05]}

# an early CMP glitch in the anodic phase at 15.5: the deciding rise is the last one
set result [figures [pulse_deck [cmp_pulses 15.5 16.8] [hold_wave 8 16.77 16.8] 17.3]]
check "glitch at 15.5, decision at 16.8: trip_to_off_cycles = [shown $result trip_to_off_cycles], expected 5.475" \
    {[near $result trip_to_off_cycles 5.475 0.01]}
check "glitch at 15.5, decision at 16.8: hold_droop_mv = [shown $result hold_droop_mv], expected 7.986" \
    {[near $result hold_droop_mv 7.986 0.05]}
check "glitch at 15.5, decision at 16.8: strobe_to_off_cycles = [shown $result strobe_to_off_cycles], expected 6.29" \
    {[near $result strobe_to_off_cycles 6.29 0.01]}

# CMP rises only in pulse 1 and before pulse 2's anodic phase: no figure
expect_no_figure "no CMP rise after the anodic start" \
    [pulse_deck [cmp_pulses 13.0 14.5] [hold_wave 12 16.97 17.0] 17.3] \
    {trip_to_off_cycles strobe_to_off_cycles hold_droop_mv hold_change_mv}

# the bridge never opens after the decision: no trip_to_off_cycles
expect_no_figure "current never falls after the decision" \
    [pulse_deck [cmp_pulses 17.0] [hold_wave 12 16.97 17.0] 30] {trip_to_off_cycles strobe_to_off_cycles}

expect_error "deck without the vhold_end line is refused" {
    measuring_lines [string map {"meas tran vhold_end" "* vhold_end"} $pulse]
}

if {$failures} {
    puts "$failures failed"
    exit 1
}
puts "all passed"
