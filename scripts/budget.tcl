# Residual budget of the scaled pulse: runs sweeps/budget.cases and writes the
# lines of each corner's residual in strobes, percent and mV, with the runs
# that turn one source off, followed by every case's record.
# usage: tclsh scripts/budget.tcl CASES OUT.md [JOBS]

source [file join [file dirname [info script]] record_runs.tcl]

# Lines that the pulse bench splits its anodic excess into, in strobes of the
# cathodic current. They add up to anodic_strobes by construction.
set budget_lines {
    budget_cs           "C_S voltage coefficient"
    budget_skip         "TSKIP and the fixed half cycle"
    budget_vcs_other    "C_S charge against electrode charge in the windows"
    budget_hold         "held value change"
    budget_lag          "monitor lag, gain and pedestals"
    budget_quantisation "strobe quantisation"
    budget_stop         "deciding strobe to bridge off"
}

# Runs with one source turned off: the change of the excess at VOUT's
# crossing of VHOLD, which moves smoothly, unlike the strobe it rounds to
set budget_differences {
    uncorrected linear      "C_S coefficient, uncorrected (linear C_S to -4%/V, TSKIP 0)"
    base        uncorrected "TSKIP from the datasheet's formula"
    base        ideal_hold  "held value and kickback (ideal hold, comparator inputs buffered)"
    base        fast_monitor "monitor at four times its currents"
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    set value [dict get $figures $name]
    # Tcl takes nan and inf for doubles
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "figure $name is not a number: $value"
    }
    return $value
}

# excess at the crossing: the whole excess less quantisation and stop
proc crossing_excess {figures} {
    return [expr {[figure $figures anodic_strobes] - [figure $figures budget_quantisation]
                  - [figure $figures budget_stop]}]
}

proc row {label strobes cathodic mv_per_strobe} {
    return [format "| %s | %+.2f | %+.3f | %+.2f |" $label $strobes \
        [expr {100.0 * $strobes / $cathodic}] [expr {$strobes * $mv_per_strobe}]]
}

# Markdown table of one corner from its runs' figures (a dict of case kind to
# figures, for example base, linear)
proc corner_table {corner runs} {
    set base [dict get $runs base]
    set cathodic [figure $base cathodic_strobes]
    set scale [figure $base mv_per_strobe]
    set lines [list "### $corner" "" \
        "| Line | Strobes | Percent | mV |" "|---|---|---|---|"]
    set sum 0.0
    foreach {name label} $::budget_lines {
        set value [figure $base $name]
        set sum [expr {$sum + $value}]
        lappend lines [row $label $value $cathodic $scale]
    }
    lappend lines [row "**sum of the lines**" $sum $cathodic $scale]
    lappend lines [row "**anodic excess, whole circuit**" [figure $base anodic_strobes] $cathodic $scale]
    lappend lines "" [format "Charge ratio %.4f, residual %+.2f mV (signed), %.3f mV a strobe, %.1f cathodic strobes, TSKIP %d." \
        [figure $base charge_ratio] [figure $base residual_signed_mv] $scale $cathodic \
        [expr {int([figure $base tskip_setting])}]] ""
    lappend lines "| Source turned off | Strobes | Percent | mV |" "|---|---|---|---|"
    foreach {with without label} $::budget_differences {
        foreach kind [list $with $without] {
            if {![dict exists $runs $kind]} {
                error "$corner: no $kind run"
            }
        }
        set change [expr {[crossing_excess [dict get $runs $with]] - [crossing_excess [dict get $runs $without]]}]
        lappend lines [row $label $change $cathodic $scale]
    }
    lappend lines ""
    return [join $lines \n]
}

# Groups case figures by corner: a case named CORNER_KIND
proc by_corner {named_figures} {
    set corners {}
    dict for {name figures} $named_figures {
        if {![regexp {^([a-z]+)_(base|linear|uncorrected|ideal_hold|fast_monitor)$} $name -> corner kind]} {
            error "case $name is not CORNER_KIND"
        }
        dict set corners $corner $kind $figures
    }
    return $corners
}

proc budget_main {argv} {
    if {[llength $argv] < 2} { error "usage: budget.tcl CASES OUT.md \[JOBS\]" }
    lassign $argv cases_path out_path jobs
    if {$jobs eq ""} { set jobs 4 }
    set root [pwd]
    set cases [read_cases $cases_path]
    set commit [current_commit]
    set done [run_cases $cases $jobs $root]
    set named {}
    foreach case $cases {
        set job [dict get $done [lindex $case 0]]
        dict set named [lindex $case 0] \
            [printed_figures [run_log_text [file join [dict get $job out] spec]]]
    }
    set tables {}
    set misses 0
    dict for {corner runs} [by_corner $named] {
        if {[catch {corner_table $corner $runs} table]} {
            set table "### $corner\n\nMiss: no budget ($table)\n"
            incr misses
        }
        lappend tables $table
    }
    set f [open $out_path w]
    puts $f "# [file rootname [file tail $out_path]]\n"
    puts $f "Written by scripts/budget.tcl from $cases_path on [clock format [clock seconds] -format %Y-%m-%d -gmt 1], at commit $commit. The scaled pulse at each corner (VCS 4.5 V, C_S at -4%/V, TSKIP from the datasheet's formula, sink array extracted, every other cell from its schematic). The first table splits the base run's anodic excess by the windows that the monitor measures (the pulse bench's budget lines), the second gives the change when one source is turned off. A strobe is one clock period of the cathodic current.\n"
    puts $f [join $tables \n]
    puts $f "## Runs\n"
    foreach case $cases {
        puts $f [record [dict get $done [lindex $case 0]]]
    }
    close $f
    if {$misses} {
        error "$misses corners without a budget, see $out_path"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "budget.tcl"} {
    if {[catch {budget_main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
