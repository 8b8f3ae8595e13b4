# CMP pulses, wrong decisions and decision time of the comparator bench

proc fail {message} {
    puts stderr "comparator: $message"
    exit 1
}

# Decision time is taken where INP is above INN by at most this much
set timed_overdrive 0.010
set columns {time v(vdd) v(clk) v(cmp_en) v(cmp) v(inpsrc) v(heldsrc)}

if {[llength $argv] > 0} {
    set paths $argv
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set paths [list [file join $env(SIGNOFF_DIR) comparator_10mhz.txt] \
                    [file join $env(SIGNOFF_DIR) comparator_1mhz.txt]]
} else {
    fail "no input: give the files or set SIGNOFF_DIR"
}

# wrdata table: a header of vector names, then one row of numbers a time point
proc read_table {path} {
    global columns
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set file [open $path]
    set lines [split [string trim [read $file]] \n]
    close $file
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $columns} {
        fail "$path: expected the vectors $columns, got '[lindex $lines 0]'"
    }
    set rows {}
    set last -1
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            fail "$path: expected [llength $columns] numbers in '$line'"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                fail "$path: not a finite number in '$line'"
            }
        }
        if {[lindex $fields 0] < $last} {
            fail "$path: time runs backwards at '$line'"
        }
        set last [lindex $fields 0]
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        fail "$path: no waveform"
    }
    return $rows
}

# Times where column crosses level, each as {time rise} or {time fall}
proc crossings {rows column level} {
    set found {}
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        set a [lindex $previous $column]
        set b [lindex $row $column]
        if {($a <= $level) != ($b <= $level)} {
            set t0 [lindex $previous 0]
            set t1 [lindex $row 0]
            set time [expr {$t0 + ($t1 - $t0) * ($level - $a) / ($b - $a)}]
            lappend found [list $time [expr {$b > $level ? "rise" : "fall"}]]
        }
        set previous $row
    }
    return $found
}

# Figures of one run: {glitches wrong windows timed decision_s}
proc judge {path} {
    global timed_overdrive
    set rows [read_table $path]
    set sum 0.0
    foreach row $rows {
        set sum [expr {$sum + [lindex $row 1]}]
    }
    set half [expr {$sum / [llength $rows] / 2}]

    # strobe period from the clock at the comparator
    set clock_rises {}
    foreach crossing [crossings $rows 2 $half] {
        if {[lindex $crossing 1] eq "rise"} {
            lappend clock_rises [lindex $crossing 0]
        }
    }
    if {[llength $clock_rises] < 3} {
        fail "$path: fewer than three clock edges"
    }
    set gaps {}
    foreach a [lrange $clock_rises 0 end-1] b [lrange $clock_rises 1 end] {
        lappend gaps [expr {$b - $a}]
    }
    set period [lindex [lsort -real $gaps] [expr {[llength $gaps] / 2}]]

    # windows: CMP_EN low (decision forced low) or high (decision from the
    # inputs at the window's middle)
    set bounds [list [lindex $rows 0 0]]
    foreach crossing [crossings $rows 3 $half] {
        lappend bounds [lindex $crossing 0]
    }
    lappend bounds [lindex $rows end 0]
    set windows {}
    foreach start [lrange $bounds 0 end-1] stop [lrange $bounds 1 end] {
        set middle [expr {($start + $stop) / 2}]
        foreach row $rows {
            if {[lindex $row 0] >= $middle} break
        }
        set enabled [expr {[lindex $row 3] > $half}]
        set overdrive [expr {[lindex $row 5] - [lindex $row 6]}]
        set high [expr {$enabled && $overdrive > 0}]
        set timed [expr {$high && $overdrive <= $timed_overdrive}]
        lappend windows [list $start $stop $enabled $high $timed]
    }

    # final decision of each window: CMP at its last time point
    set wrong 0
    set index 0
    foreach window $windows {
        lassign $window start stop enabled high
        while {$index + 1 < [llength $rows] && [lindex $rows [expr {$index + 1}] 0] < $stop} {
            incr index
        }
        set decided [expr {[lindex $rows $index 4] > $half}]
        if {$decided != $high} {
            incr wrong
        }
    }

    # CMP pulses: any level held for less than half a period, and any rise in a
    # window whose decision is low, a pulse counted once
    set edges [crossings $rows 4 $half]
    if {[lindex $rows 0 4] > $half} {
        set edges [linsert $edges 0 [list [lindex $rows 0 0] rise]]
    }
    set glitches 0
    set decision 0.0
    set timed_rises 0
    set timed_done {}
    foreach edge $edges next [lrange $edges 1 end] {
        lassign $edge time sense
        set short [expr {$next ne "" && [lindex $next 0] - $time < $period / 2}]
        set low_window 0
        set timed 0
        foreach window $windows {
            lassign $window start stop enabled high in_timed
            if {$time >= $start && $time < $stop} {
                set low_window [expr {!$high}]
                set timed [expr {$in_timed && $start ni $timed_done}]
                break
            }
        }
        if {$short || ($sense eq "rise" && $low_window)} {
            incr glitches
        }

        # decision time from the first rise of a timed window only
        if {$sense eq "rise" && $timed} {
            lappend timed_done $start
            set strobe ""
            foreach rise $clock_rises {
                if {$rise > $time} break
                set strobe $rise
            }
            if {$strobe eq ""} {
                fail "$path: CMP rose at $time before any clock edge"
            }
            set decision [expr {max($decision, $time - $strobe)}]
            incr timed_rises
        }
    }

    set timed_windows 0
    set low_windows 0
    foreach window $windows {
        incr timed_windows [lindex $window 4]
        incr low_windows [expr {[lindex $window 2] && ![lindex $window 3]}]
    }
    if {$timed_windows == 0 || $low_windows == 0} {
        fail "$path: no window with a small high input or a low input"
    }
    if {$timed_rises == 0} {
        fail "$path: CMP never rose where the input was small and high"
    }
    return [list $glitches $wrong [llength $windows] $timed_windows $decision]
}

set glitches 0
set wrong 0
set decision 0.0
set windows {}
foreach path $paths {
    lassign [judge $path] run_glitches run_wrong run_windows timed run_decision
    incr glitches $run_glitches
    incr wrong $run_wrong
    lappend windows $run_windows
    set decision [expr {max($decision, $run_decision)}]
}
if {[llength [lsort -unique $windows]] != 1} {
    fail "the runs hold different numbers of windows: $windows"
}
puts "glitches = $glitches"
puts "wrong = $wrong"
puts [format "decision_ns = %.4f" [expr {$decision * 1e9}]]
