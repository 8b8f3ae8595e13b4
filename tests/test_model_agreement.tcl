# Tests of model/agreement.tcl
set here [file dirname [file normalize [info script]]]
set script [file join $here .. model agreement.tcl]
set failures 0

proc run {transistors model} {
    global here script
    set status [catch {exec tclsh $script [file join $here cases model_$transistors.txt] \
        [file join $here cases model_$model.txt] 2>@1} output]
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return [list $status $figures $output]
}

proc expect {model error code} {
    global failures
    lassign [run transistors $model] status figures output
    if {$status != 0 || ![dict exists $figures code_error_lsb] || ![dict exists $figures worst_code]} {
        puts "FAIL $model: no figures ($output)"
        incr failures
        return
    }
    set got [dict get $figures code_error_lsb]
    if {abs($got - $error) > 1e-4} {
        puts "FAIL $model: code_error_lsb = $got, expected $error"
        incr failures
    }
    if {[dict get $figures worst_code] != $code} {
        puts "FAIL $model: worst_code = [dict get $figures worst_code], expected $code"
        incr failures
    }
}

proc expect_failure {transistors model} {
    global failures
    lassign [run $transistors $model] status figures output
    if {$status == 0 || [dict exists $figures code_error_lsb]} {
        puts "FAIL $transistors against $model: accepted ($output)"
        incr failures
    }
}

# known answers, in LSB of the transistors' own full scale (11.1 uA)
expect exact 0.0 0
expect full_scale_high 3.15000 63

# the worst code is picked whichever comes first and whatever its sign
expect small_then_large 0.30000 50
expect large_then_small 0.30000 10

# inputs that must be refused, on either side
expect_failure transistors short
expect_failure short transistors
expect_failure transistors garbled
expect_failure transistors infinite
expect_failure garbled transistors
expect_failure transistors out_of_order
expect_failure falling transistors
expect_failure transistors missing

if {$failures} {
    puts "$failures failed"
    exit 1
}
puts "all passed"
