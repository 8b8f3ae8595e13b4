#!/usr/bin/env tclsh
# Known-answer checks of the settling time in bench/settling.inc (wake and startup)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib.tcl]

# Runs the template with a current source and a start time, returns the figure or ""
proc settle {source from {figure "set settle_figure = t_test_us"}} {
    set deck [string map [list @SOURCE@ $source @FROM@ $from @FROM_END@ [expr {$from + 1e-9}] \
        @FIGURE@ $figure @INCLUDE@ [file join $::root bench settling.inc]] $::template]
    set path [file join $::tmpdir [incr ::decks].sp]
    set file [open $path w]
    puts $file $deck
    close $file
    set status [catch {exec ngspice -b $path 2>@1} log]
    if {[regexp -line {^t_test_us\s*=\s*(\S+)} $log -> value] && [string is double -strict $value]} {
        return [list $status $value]
    }
    return [list $status ""]
}

proc expect {name source from want} {
    lassign [settle $source $from] status value
    check "$name: $value us, expected $want" {$status == 0 && $value ne "" && abs($value - $want) < 0.01}
}

proc refuse {name source from {figure "set settle_figure = t_test_us"}} {
    lassign [settle $source $from $figure] status value
    check "$name is refused" {$status != 0 && $value eq ""}
}

set tmpdir [file join $root build tests settling]
file mkdir $tmpdir
set template [read_text [file join $root tests cases settling_wave.sp]]

# 700 uA with a 1 us time constant from 2 us enters the 2% band after ln(50) = 3.912 us
set exponential {Bi i 0 V=700*(1-exp(-max(time-2u,0)/1u))}
expect "exponential from its start" $exponential 2e-6 3.912
expect "exponential timed from 1 us" $exponential 1e-6 4.912

# in the band at the start edge and never out again: exactly 0
expect "settled before the start edge" $exponential 8e-6 0

# two excursions after settling: the later one sets the figure, whichever is larger
set big_then_small {Vi i 0 PWL(0 0 1u 0 3u 700 10u 700 11u 770 12u 700 20u 700 21u 679 22u 700 60u 700)}
set small_then_big {Vi i 0 PWL(0 0 1u 0 3u 700 10u 700 11u 679 12u 700 20u 700 21u 770 22u 700 60u 700)}
expect "overshoot, then a dip" $big_then_small 2e-6 19.3333
expect "dip, then an overshoot" $small_then_big 2e-6 19.8

# a dip just past the band edge, long after the current first settled
expect "3% dip only" {Vi i 0 PWL(0 0 1u 0 3u 700 20u 700 21u 679 22u 700 60u 700)} 8e-6 13.3333

# a current still moving at the end, none at all, and missing inputs
refuse "current still rising at the end" {Vi i 0 PWL(0 0 1u 0 3u 700 50u 700 60u 760)} 2e-6
refuse "no current" {Vi i 0 0} 2e-6
refuse "start edge after the run" $exponential 70e-6
refuse "no figure name" $exponential 2e-6 "* settle_figure left unset"

# the benches use this measurement under their own figure names
foreach {deck figure} {wake t_wake_us startup t_start_us} {
    set text [read_text [file join $root bench $deck.sp]]
    check "$deck.sp includes settling.inc for $figure" {
        [regexp -line {^\.include settling\.inc$} $text] && [regexp -line "^set settle_figure = $figure\$" $text]
    }
}

if {$failures} {
    puts "$failures failed"
    exit 1
}
puts "all passed"
