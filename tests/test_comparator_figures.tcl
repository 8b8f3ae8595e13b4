#!/usr/bin/env tclsh
# Known-answer checks of bench/post/comparator.tcl on synthetic waveforms

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib.tcl]
set script [file join $root bench post comparator.tcl]
set cases [file join $root tests cases]

# Every case has a 100 ns clock rising at 25 ns in each period and these
# windows: CMP_EN low for 0-1, 2-3, 4-5 and 6-6.9 us, high for 1-2 and 5-6 us
# with INP 4 mV above INN, and for 3-4 us with INP 100 mV below it.
proc run {args} {
    global script cases
    set paths {}
    foreach name $args {
        lappend paths [file join $cases comparator_$name.txt]
    }
    set status [catch {exec tclsh $script {*}$paths 2>@1} output]
    set result {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set result $name $value
    }
    return [list $status $result $output]
}

proc expect {label names glitches wrong decision} {
    lassign [run {*}$names] status result output
    if {$status != 0} {
        check "$label: refused ($output)" 0
        return
    }
    check "$label: glitches = [shown $result glitches], expected $glitches" {[near $result glitches $glitches 0]}
    check "$label: wrong = [shown $result wrong], expected $wrong" {[near $result wrong $wrong 0]}
    check "$label: decision_ns = [shown $result decision_ns], expected $decision" {[near $result decision_ns $decision 0.01]}
}

proc expect_failure {label names} {
    lassign [run {*}$names] status result output
    check "$label: refused" {$status != 0 && ![dict exists $result glitches]}
}

# CMP rises 3 and 5 ns after the strobe in the two timed windows, in both orders
expect "3 then 5 ns" clean_3_5 0 0 5.0
expect "5 then 3 ns" clean_5_3 0 0 5.0
expect "two runs, 2 then 5 ns" {clean_2_2 clean_3_5} 0 0 5.0
expect "two runs, 5 then 2 ns" {clean_3_5 clean_2_2} 0 0 5.0

# In the first timed window CMP dips for 40 ns (under half a period, one
# pulse) and for 60 ns (a decision); in the low window it rises for 3 ns and
# for 400 ns (both count). Both orders.
expect "short then long" short_then_long 3 0 5.0
expect "long then short" long_then_short 3 0 5.0

# the second timed window never rises, and the low window ends high after a
# rise at its last strobe
expect "wrong decisions" wrong 1 2 3.0

# inputs that must be refused
expect_failure "no timed decision" never_rises
expect_failure "a missing vector" no_held
expect_failure "a line with nan" garbled
expect_failure "runs with unequal windows" {clean_3_5 fewer_windows}
expect_failure "a missing file" {clean_3_5 absent}

# the bench's own file names, read from SIGNOFF_DIR
set tmpdir [file join $root build tests comparator_figures]
file delete -force $tmpdir
file mkdir $tmpdir
file copy [file join $cases comparator_clean_5_3.txt] [file join $tmpdir comparator_10mhz.txt]
file copy [file join $cases comparator_clean_2_2.txt] [file join $tmpdir comparator_1mhz.txt]
set env(SIGNOFF_DIR) $tmpdir
set status [catch {exec tclsh $script 2>@1} output]
check "SIGNOFF_DIR: figures read from both runs" {$status == 0 && [string match "*decision_ns = 5.0000*" $output]}
file delete [file join $tmpdir comparator_1mhz.txt]
set status [catch {exec tclsh $script 2>@1} output]
check "SIGNOFF_DIR without the 1 MHz run: refused" {$status != 0}

if {$failures} {
    puts "$failures failed"
    exit 1
}
puts "all passed"
