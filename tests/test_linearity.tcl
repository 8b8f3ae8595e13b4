# Tests of bench/post/linearity.tcl
set here [file dirname [file normalize [info script]]]
set script [file join $here .. bench post linearity.tcl]
set failures 0

proc run {case} {
    global here script
    set status [catch {exec tclsh $script [file join $here cases linearity_$case.txt] 2>@1} output]
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return [list $status $figures $output]
}

proc expect {case dnl inl} {
    global failures
    lassign [run $case] status figures output
    if {$status != 0 || ![dict exists $figures dnl_lsb] || ![dict exists $figures inl_lsb]} {
        puts "FAIL $case: no figures ($output)"
        incr failures
        return
    }
    foreach {name want} [list dnl_lsb $dnl inl_lsb $inl] {
        set got [dict get $figures $name]
        if {abs($got - $want) > 1e-3} {
            puts "FAIL $case: $name = $got, expected $want"
            incr failures
        } else {
            puts "ok   $case: $name = $got"
        }
    }
}

proc expect_failure {case} {
    global failures
    lassign [run $case] status figures output
    if {$status == 0 || [dict exists $figures dnl_lsb]} {
        puts "FAIL $case: accepted ($output)"
        incr failures
    } else {
        puts "ok   $case: refused"
    }
}

# known answers
expect ideal 0.0 0.0
expect major_step 0.48819 0.24409

# the worst code is picked whichever sign comes first
expect wide_then_narrow 0.29794 0.28368
expect narrow_then_wide 0.39713 0.35407

# inputs that must be refused
expect_failure negative
expect_failure short
expect_failure garbled
expect_failure missing

# Per-code table: "code DNL INL" for codes 1 to 63. The steps are all 11.11 uA
# but for one wide and one narrow step, in units of that step.
set tables [file join $here .. build tests linearity]
file mkdir $tables

proc table {case} {
    global here script tables
    set path [file join $tables $case.txt]
    file delete $path
    set status [catch {exec tclsh $script [file join $here cases linearity_$case.txt] $path 2>@1} output]
    set rows {}
    if {$status == 0 && [file exists $path]} {
        set file [open $path]
        foreach line [split [string trim [read $file]] \n] {
            if {[scan $line "%d %f %f%s" code dnl inl extra] != 3} {
                return [list 1 {} "garbled row '$line'"]
            }
            dict set rows $code [list $dnl $inl]
        }
        close $file
    }
    return [list $status $rows $output]
}

proc expect_rows {case odd} {
    global failures
    lassign [table $case] status rows output
    set codes [dict keys $rows]
    if {$status != 0 || [llength $codes] != 63 || [lindex $codes 0] != 1 || $codes ne [lsort -integer $codes]} {
        puts "FAIL $case table: not 63 rows for codes 1 to 63 ($output)"
        incr failures
        return
    }
    set steps {}
    for {set code 1} {$code < 64} {incr code} {
        lappend steps [expr {[dict exists $odd $code] ? [dict get $odd $code] : 1.0}]
    }
    set lsb [expr {[tcl::mathop::+ {*}$steps] / 63.0}]
    set sum 0.0
    set wrong 0
    for {set code 1} {$code < 64} {incr code} {
        set step [lindex $steps [expr {$code - 1}]]
        set sum [expr {$sum + $step}]
        set want_dnl [expr {$step / $lsb - 1}]
        set want_inl [expr {$sum / $lsb - $code}]
        lassign [dict get $rows $code] dnl inl
        if {abs($dnl - $want_dnl) > 2e-6 || abs($inl - $want_inl) > 2e-6} {
            if {[incr wrong] <= 3} {
                puts "FAIL $case code $code: DNL $dnl INL $inl, expected [format "%.6f %.6f" $want_dnl $want_inl]"
            }
        } elseif {[dict exists $odd $code]} {
            puts "ok   $case code $code, a step of $step: DNL $dnl INL $inl"
        }
    }
    if {$wrong} {
        puts "FAIL $case: $wrong of 63 rows wrong"
        incr failures
    } else {
        puts "ok   $case: all 63 rows as expected"
    }
}

# wide then narrow, so a positive INL; narrow then wide, a negative one
expect_rows wide_then_narrow {10 1.3 50 0.8}
expect_rows narrow_then_wide {10 0.6 50 1.1}

# a refused staircase leaves no table
foreach case {short garbled} {
    lassign [table $case] status rows output
    if {$status == 0 || [file exists [file join $tables $case.txt]]} {
        puts "FAIL $case: table written"
        incr failures
    } else {
        puts "ok   $case: refused, no table"
    }
}

# a table that can't be written fails the run
set status [catch {exec tclsh $script [file join $here cases linearity_ideal.txt] \
    [file join $tables no_folder table.txt] 2>@1} output]
if {$status == 0} {
    puts "FAIL table into a missing folder: accepted"
    incr failures
} else {
    puts "ok   table into a missing folder fails"
}

if {$failures} {
    puts "$failures failed"
    exit 1
}
puts "all passed"
