# Tests of scripts/record_runs.tcl
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts record_runs.tcl]
set failures 0

proc check {what got want} {
    global failures
    if {$got ne $want} {
        puts "FAIL $what: got {$got}, expected {$want}"
        incr failures
    }
}

proc read_file {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# printed figures: print lines only, in order, meas lines left out
set figures [printed_figures [read_file [file join $here cases record_log.txt]]]
check "figure names" [dict keys $figures] {residual_mv charge_ratio timeout i_cath_ua odd}
check "residual" [dict get $figures residual_mv] 3.019673e-03
check "ratio" [dict get $figures charge_ratio] 9.999939e-01
check "not a number" [dict get $figures odd] "nan (not a number)"

# case lists
set cases [read_cases [file join $here cases record_cases_good.txt]]
check "case count" [llength $cases] 2
check "second case" [lindex $cases 1 0] electrode
check "options kept" [lrange [lindex $cases 0] 3 end] {--corner tt --at code=40}
foreach bad {short empty missing} {
    if {![catch {read_cases [file join $here cases record_cases_$bad.txt]}]} {
        puts "FAIL $bad case list was accepted"
        incr failures
    }
}

# a run that failed is written down as a miss, with what it printed
set job [dict create name code command {signoff sim x pulse} out /nonexistent \
    output "pulse tt: ngspice: doAnalyses: TRAN:  Timestep too small\nrow residual_pulse, missed" \
    status 1 error "child process exited abnormally"]
set text [record $job]
foreach want {"## code" "Miss: pulse tt: ngspice: doAnalyses: TRAN:  Timestep too small"
        "Miss: signoff sim exited with an error" "Miss: no figure was printed" "- row residual_pulse, missed"} {
    if {[string first $want $text] < 0} {
        puts "FAIL record lacks: $want"
        incr failures
    }
}

# a figure whose name holds "error" is no miss; an ngspice error line is
set job [dict create name trim command {signoff sim x trim} out /nonexistent \
    output "trim tt: trim_code=29, fs_error_pct=0.19, pretrim_error_pct=-11.6\nError: measure t_c1 out of interval\nrow fs_trimmed, met" \
    status 0]
set text [record $job]
check "figure line kept out of the misses" [string first "Miss: trim tt" $text] -1
check "no bare group match" [string first "Miss: rror" $text] -1
if {[string first "Miss: Error: measure t_c1 out of interval" $text] < 0} {
    puts "FAIL record lacks the ngspice error line"
    incr failures
}

if {$failures} {
    puts "$failures failed"
    exit 1
}
puts "all passed"
