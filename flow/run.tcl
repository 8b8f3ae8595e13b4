#!/usr/bin/env tclsh
# Raivel sequencer: stock flow to the routed layout, then its sign-off figures

set flow_dir [file dirname [file normalize [info script]]]
set root [file dirname $flow_dir]
# a signoff run works in its own folder, so that make flow beside it is left alone
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file join $::env(SIGNOFF_DIR) flow]
} else {
    set work [file join $root build flow]
}

proc read_text {path} {
    if {![file isfile $path]} { error "missing $path" }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Worst slack of each "== CHECK CORNER" section of corner_slack.tcl's report
# as a dict keyed {CHECK CORNER}. Each path must name the section's corner
# and the right path type, so that a corner can't be read into another.
proc corner_slacks {text} {
    set worst {}
    set section ""
    set corner ""
    set type ""
    foreach line [split $text \n] {
        if {[regexp {^== (\S+) (\S+)\s*$} $line -> check name]} {
            if {$check ni {setup hold}} { error "unknown check in \"$line\"" }
            set section [list $check $name]
            if {[dict exists $worst $section]} { error "section \"$section\" twice" }
            dict set worst $section {}
            set corner ""
            set type ""
        } elseif {[regexp {^Corner: (\S+)\s*$} $line -> corner]} {
        } elseif {[regexp {^Path Type: (\S+)\s*$} $line -> type]} {
        } elseif {[regexp {slack \(} $line]} {
            if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value]
                    || ![string is double -strict $value]} {
                error "unparsed slack line \"$line\""
            }
            if {$section eq ""} { error "slack before any section" }
            lassign $section check name
            if {$corner ne $name} { error "a path at corner \"$corner\" under \"$section\"" }
            if {$type ne [dict get {setup max hold min} $check]} {
                error "a path of type \"$type\" under \"$section\""
            }
            set least [dict get $worst $section]
            if {$least eq "" || $value < $least} { dict set worst $section $value }
            set corner ""
            set type ""
        }
    }
    foreach check {setup hold} {
        foreach name {slow fast} {
            if {![dict exists $worst [list $check $name]]} { error "no $check section at $name" }
            if {[dict get $worst [list $check $name]] eq ""} { error "no $check path at $name" }
        }
    }
    return $worst
}

# Violations left by the last pass of the detailed router, from its log
proc route_violations {text} {
    set count ""
    set complete 0
    foreach line [split $text \n] {
        if {[regexp {\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$} $line -> count]} {
            if {![string is digit -strict $count]} { error "unparsed count in \"$line\"" }
            set complete 0
        } elseif {[regexp {\[INFO DRT-0198\] Complete detail routing\.} $line]} {
            set complete 1
        }
    }
    if {$count eq ""} { error "no violation count in the route log" }
    if {!$complete} { error "detailed routing did not complete after its last count" }
    return $count
}

# The final SDC must carry a derate of at least 5% each way
proc check_derates {text} {
    set early {}
    set late {}
    foreach {- side value} [regexp -all -inline -line {^set_timing_derate\s.*-(early|late)\s.*?(\S+)\s*$} $text] {
        if {![string is double -strict $value]} { error "unparsed derate $value" }
        lappend $side $value
    }
    if {![llength $early] || ![llength $late]} { error "no early and late derates in the final SDC" }
    foreach value $early {
        if {$value > 0.95 + 1e-9} { error "early derate $value is under 5%" }
    }
    foreach value $late {
        if {$value < 1.05 - 1e-9} { error "late derate $value is under 5%" }
    }
}

proc main {} {
    global flow_dir work
    if {![info exists ::env(FLOW_HOME)]} { error "FLOW_HOME is not set" }

    # A fresh tree each run, so that no earlier report is read. The flow's
    # make lvs fails as installed, and Magic and Netgen serve instead, so
    # the run stops at the final report.
    file delete -force $work
    file mkdir $work
    foreach name {MAKEFLAGS MAKELEVEL MFLAGS} { unset -nocomplain ::env($name) }
    set log [file join $work flow.log]
    set make [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $flow_dir config.mk] \
        WORK_HOME=$work NUM_CORES=2 finish]
    if {[catch {exec {*}$make >& $log}]} {
        set lines [split [string trimright [read_text $log]] \n]
        error "flow failed, see $log:\n[join [lrange $lines end-30 end] \n]"
    }

    set design sky130hd/raivel_seq/base
    set reports [file join $work reports $design]
    set results [file join $work results $design]
    set logs [file join $work logs $design]

    foreach name {6_final.odb 6_final.gds 6_final.spef} {
        if {![file isfile [file join $results $name]]} { error "the flow left no $name" }
    }
    check_derates [read_text [file join $results 6_final.sdc]]
    set slacks [corner_slacks [read_text [file join $reports 6_corner_slack.rpt]]]
    set violations [route_violations [read_text [file join $logs 5_2_route.log]]]

    foreach name {slow fast} {
        puts "setup_slack_${name}_ns = [dict get $slacks [list setup $name]]"
        puts "hold_slack_${name}_ns = [dict get $slacks [list hold $name]]"
    }
    puts "route_violations = $violations"
}

if {[info exists argv0] && [file tail $argv0] eq "run.tcl"} {
    if {[catch main message]} {
        puts stderr $message
        exit 1
    }
}
