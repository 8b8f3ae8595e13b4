#!/usr/bin/env tclsh
# Tests of the residual budget's variant netlists from scripts/budget_netlists.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib.tcl]

set script [file join $root scripts budget_netlists.tcl]
set outroot [file join $root build tests budget_netlists]
file delete -force $outroot
file mkdir $outroot

proc run_script {monitor top deck outdir} {
    return [exec tclsh $::script $monitor $top $deck [file join $::outroot $outdir] 2>@1]
}

proc case_path {name} {
    return [file join $::root tests cases $name]
}

# device lines by name, continuation lines joined, comments left out
proc devices {path} {
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {[string index $line 0] ne "*" && [string trim $line] ne ""} {
            lappend lines $line
        }
    }
    set found {}
    foreach line $lines {
        dict set found [lindex $line 0] $line
    }
    return $found
}

proc m_of {line} {
    if {![regexp {\mm=(\d+)\M} $line -> count]} {
        return none
    }
    return $count
}

# lines of $changed that differ from $original, as a list of line numbers
proc changed_lines {original changed} {
    set before [split $original \n]
    set after [split $changed \n]
    set numbers {}
    for {set index 0} {$index < max([llength $before], [llength $after])} {incr index} {
        if {[lindex $before $index] ne [lindex $after $index]} {
            lappend numbers $index
        }
    }
    return $numbers
}

proc check_variants {label monitor_path top_path deck_path outdir} {
    set folder [file join $::outroot $outdir]
    set original [devices $monitor_path]
    set header [dict get $original .subckt]

    # ideal hold: the switch and C_H stay on VOUT, VHOLD comes from the buffer only
    set ideal [devices [file join $folder monitor_ideal_hold.spice]]
    check "$label: ideal hold subckt has the monitor's ports" \
        {[dict get $ideal .subckt] eq [string map {"monitor " "monitor_ideal_hold "} $header]}
    set hold_nodes {XMSAMPN {VOUT SAMPLE VHOLD_CIRCUIT VSS} XMSAMPP {VHOLD_CIRCUIT SAMPLEB VOUT VDD}
        XCH {VHOLD_CIRCUIT VSS} CWHOLD {VHOLD_CIRCUIT VSS}}
    dict for {name nodes} $hold_nodes {
        set line [dict get $ideal $name]
        check "$label: $name on [join $nodes { }]" {[lrange $line 1 [llength $nodes]] eq $nodes}
    }
    set on_vhold {}
    dict for {name line} $ideal {
        if {$name ne ".subckt" && [lsearch -exact $line VHOLD] >= 0} {
            lappend on_vhold $name
        }
    }
    check "$label: VHOLD driven by Ebuffer alone ([join $on_vhold {, }])" {$on_vhold eq "Ebuffer"}
    check "$label: Ebuffer follows HOLD_IDEAL" {[lrange [dict get $ideal Ebuffer] 1 5] eq {VHOLD VSS HOLD_IDEAL VSS 1}}
    check "$label: ideal switch from a copy of VOUT to HOLD_IDEAL on SAMPLE" \
        {[lrange [dict get $ideal Esense] 1 5] eq {SENSE VSS VOUT VSS 1}
         && [lrange [dict get $ideal Sideal] 1 4] eq {SENSE HOLD_IDEAL SAMPLE VSS}
         && [lrange [dict get $ideal Cideal] 1 2] eq {HOLD_IDEAL VSS}}
    set same 1
    dict for {name line} $original {
        if {$name ni {.subckt XMSAMPN XMSAMPP XCH CWHOLD} && [dict get $ideal $name] ne $line} {
            set same 0
        }
    }
    check "$label: every other device of the ideal hold as in the monitor" {$same}

    # fast monitor: the nine signal-path devices at four times their m, the rest as they were
    set fast [devices [file join $folder monitor_fast.spice]]
    check "$label: fast monitor subckt has the monitor's ports" \
        {[dict get $fast .subckt] eq [string map {"monitor " "monitor_fast "} $header]}
    set signal {XMTAIL XMINP XMINM XMLOAD1 XMLOAD2 XMCASN1 XMCASN2 XMSINK1 XMSINK2}
    set scaled {}
    set kept 1
    dict for {name line} $original {
        if {$name eq ".subckt"} continue
        set was [m_of $line]
        set now [m_of [dict get $fast $name]]
        if {$name in $signal} {
            if {$was ne "none" && $now == 4 * $was} {
                lappend scaled $name
            }
        } elseif {[dict get $fast $name] ne $line} {
            set kept 0
        }
    }
    check "$label: nine devices at four times their m ([join $scaled { }])" {[lsort $scaled] eq [lsort $signal]}
    check "$label: every other device of the fast monitor as in the monitor" {$kept}
    check "$label: fast monitor holds the monitor's devices and no more" \
        {[lsort [dict keys $fast]] eq [lsort [dict keys $original]]}

    # top levels: the one monitor instance renamed, nothing else; the ideal
    # hold's comparator also reads VOUT through an ideal copy
    set top [read_text $top_path]
    foreach {variant cell} {ideal_hold monitor_ideal_hold fast_monitor monitor_fast} {
        set copy [read_text [file join $folder raivel_$variant.spice]]
        if {$variant eq "ideal_hold"} {
            set copied [regsub -line {^(Xcmp\s+(?:\S+\s+){4})VOUT_COPY(\s)} $copy {\1VOUT\2} copy]
            set buffer [regsub -line {^Ecopy VOUT_COPY VSS VOUT VSS 1\n} $copy {} copy]
            check "$label: raivel_$variant feeds the comparator a copy of VOUT" {$copied == 1 && $buffer == 1}
        }
        set changed [changed_lines $top $copy]
        set instance [lindex [split $copy \n] [lindex $changed 0]]
        check "$label: raivel_$variant differs in one line ([llength $changed])" {[llength $changed] == 1}
        check "$label: raivel_$variant instantiates $cell" \
            {[string match "Xmon *" $instance] && [lindex $instance end] eq $cell}
    }

    # decks: the top-level include becomes the variant's top level and monitor
    set deck [read_text $deck_path]
    foreach {variant cell} {ideal_hold monitor_ideal_hold fast_monitor monitor_fast} {
        set copy [read_text [file join $folder pulse_$variant.sp]]
        set wanted [string map [list {.include $ROOT/spice/raivel.spice} \
            ".include \$ROOT/build/budget/raivel_$variant.spice\n.include \$ROOT/build/budget/$cell.spice"] $deck]
        check "$label: pulse_$variant includes raivel_$variant and $cell" {$copy eq $wanted && $copy ne $deck}
    }
}

# the real monitor, top level and pulse bench
set real_monitor [file join $root build netlist monitor.spice]
set real_top [file join $root spice raivel.spice]
set real_deck [file join $root bench pulse.sp]
if {[catch {run_script $real_monitor $real_top $real_deck real} message]} {
    check "real netlists: script runs ($message)" 0
} else {
    check_variants "real netlists" $real_monitor $real_top $real_deck real
}

# a small copy with every device the script looks for
set small_monitor [case_path monitor_budget.spice]
set small_top [case_path raivel_budget.spice]
set small_deck [case_path pulse_budget.sp]
if {[catch {run_script $small_monitor $small_top $small_deck small} message]} {
    check "small copy: script runs ($message)" 0
} else {
    check_variants "small copy" $small_monitor $small_top $small_deck small
}

# each copy below lacks one thing that the script needs, and must be refused for it
proc expect_refused {label monitor top deck outdir reason} {
    if {[catch {run_script $monitor $top $deck $outdir} message]} {
        check "$label: refused ([lindex [split $message \n] 0])" {[string first $reason $message] >= 0}
    } else {
        check "$label: refused (exit 0)" 0
    }
}
expect_refused "monitor without C_H" [case_path monitor_budget_no_hold_cap.spice] $small_top $small_deck \
    no_hold_cap "3 of the 4 hold devices"
expect_refused "monitor with a signal-path device lacking m" [case_path monitor_budget_no_m.spice] $small_top $small_deck \
    no_m "no m= on XMSINK2"
expect_refused "top level without the comparator on VOUT and VHOLD" $small_monitor \
    [case_path raivel_budget_no_comparator.spice] $small_deck no_comparator "no comparator instance"
expect_refused "top level without the monitor instance" $small_monitor [case_path raivel_budget_no_monitor.spice] $small_deck \
    no_monitor "no monitor instance"
expect_refused "top level with a comment on the monitor and no instance" $small_monitor \
    [case_path raivel_budget_comment_only.spice] $small_deck comment_only "no monitor instance"
expect_refused "deck without the top-level include" $small_monitor $small_top [case_path pulse_budget_no_top.sp] \
    no_top "does not include the top level"
check "no output folder given: refused" {[catch {exec tclsh $script $small_monitor $small_top $small_deck 2>@1}]}

if {$failures} {
    puts "$failures failed"
    exit 1
}
puts "all passed"
