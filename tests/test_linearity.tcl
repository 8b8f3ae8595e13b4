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
        }
    }
}

proc expect_failure {case} {
    global failures
    lassign [run $case] status figures output
    if {$status == 0 || [dict exists $figures dnl_lsb]} {
        puts "FAIL $case: accepted ($output)"
        incr failures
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

if {$failures} {
    puts "$failures failed"
    exit 1
}
puts "all passed"
