# Runs a list of signoff sim cases side by side and writes their record as Markdown.
# usage: tclsh scripts/record_runs.tcl CASES OUT.md [JOBS]
# Each line of CASES is: NAME CONFIG BENCH [signoff sim options]. Blank lines and # comments
# are skipped. A case that aborts or prints nothing stays in the record as a miss.

proc read_cases {path} {
    set cases {}
    set f [open $path]
    set number 0
    while {[gets $f line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] < 3} {
            close $f
            error "$path:$number: a case needs NAME CONFIG BENCH"
        }
        lappend cases $line
    }
    close $f
    if {![llength $cases]} { error "$path: no cases" }
    return $cases
}

# Figures that ngspice printed as "name = value" lines, in order; a value that is
# no number is kept as text and marked
proc printed_figures {log} {
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)\s*$} $log] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            set value "$value (not a number)"
        }
        dict set figures $name $value
    }
    return $figures
}

# Row verdicts that signoff sim printed, one line each
proc row_lines {output} {
    return [regexp -all -inline -line {^row .*$} $output]
}

proc run_log_text {folder} {
    set text ""
    foreach log [lsort [glob -nocomplain -directory $folder -type f */*/run.log */*/*/run.log]] {
        set f [open $log]
        append text [read $f] "\n"
        close $f
    }
    return $text
}

proc start {case root} {
    set name [lindex $case 0]
    set out [file join $root build runs $name]
    set command [list signoff sim {*}[lrange $case 1 2] --out $out -j 1 {*}[lrange $case 3 end]]
    set channel [open |[list {*}$command 2>@1] r]
    fconfigure $channel -blocking 0
    return [dict create name $name command $command channel $channel output "" out $out]
}

proc finish {job} {
    set channel [dict get $job channel]
    fconfigure $channel -blocking 1
    dict append job output [read $channel]
    set status [catch {close $channel} message]
    dict set job status $status
    if {$status} { dict set job error [lindex [split $message \n] end] }
    return $job
}

proc record {job} {
    set lines {}
    lappend lines "## [dict get $job name]" ""
    lappend lines "    [join [lrange [dict get $job command] 0 end] { }]" ""
    set output [dict get $job output]
    set rows [row_lines $output]
    set text [run_log_text [file join [dict get $job out] spec]]
    set figures [printed_figures $text]
    # whole words only: a figure such as pretrim_error_pct is no error
    foreach line [regexp -all -inline -line {^.*(?:[Tt]imestep too small|\maborted\M|\m(?:[Ee]rror|ERROR)\M).*$} $output] {
        lappend lines "Miss: [string trim $line]" ""
    }
    if {[dict get $job status]} {
        lappend lines "Miss: signoff sim exited with an error ([dict get $job error])" ""
    }
    if {![dict size $figures]} {
        lappend lines "Miss: no figure was printed" ""
    } else {
        lappend lines "| Figure | Value |" "|---|---|"
        dict for {name value} $figures { lappend lines "| $name | $value |" }
        lappend lines ""
    }
    foreach row $rows { lappend lines "- $row" }
    lappend lines ""
    return [join $lines \n]
}

# Runs every case, JOBS at a time, and returns the finished jobs by name
proc run_cases {cases jobs root} {
    set pending $cases
    set running {}
    set done {}
    while {[llength $pending] || [llength $running]} {
        while {[llength $running] < $jobs && [llength $pending]} {
            lappend running [start [lindex $pending 0] $root]
            set pending [lrange $pending 1 end]
        }
        after 2000
        set still {}
        foreach job $running {
            set channel [dict get $job channel]
            dict append job output [read $channel]
            if {[eof $channel]} {
                set job [finish $job]
                dict set done [dict get $job name] $job
                puts "[dict get $job name]: done"
            } else {
                lappend still $job
            }
        }
        set running $still
    }
    return $done
}

# the commit that the runs simulate; a dirty tree is said so
proc current_commit {} {
    if {[catch {exec git describe --always --dirty} commit]} { set commit "unknown (no git)" }
    return $commit
}

proc main {argv} {
    if {[llength $argv] < 2} { error "usage: record_runs.tcl CASES OUT.md \[JOBS\]" }
    lassign $argv cases_path out_path jobs
    if {$jobs eq ""} { set jobs 4 }
    set root [pwd]
    set cases [read_cases $cases_path]
    set commit [current_commit]
    set done [run_cases $cases $jobs $root]
    set f [open $out_path w]
    puts $f "# [file rootname [file tail $out_path]]\n"
    puts $f "Written by scripts/record_runs.tcl from $cases_path on [clock format [clock seconds] -format %Y-%m-%d -gmt 1], at commit $commit. Each case names the command that made it. signoff sim builds the netlists: the sink array from its extracted layout in every bench that holds it, every other cell from its schematic (its rows say \"on the schematic\" for both).\n"
    foreach case $cases {
        puts $f [record [dict get $done [lindex $case 0]]]
    }
    close $f
}

if {[info exists argv0] && [file tail $argv0] eq "record_runs.tcl"} {
    if {[catch {main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
