# Tests of cells/resistor_width.tcl on known netlists
set failures 0

proc expect {case status text} {
    global failures
    set code [catch {exec tclsh cells/resistor_width.tcl $case 2>@1} output]
    if {$code != $status || ![string match "*$text*" $output]} {
        puts "FAIL $case: exit $code, $output"
        incr failures
    }
}

expect tests/cases/resistors_wide.spice 0 "2 res_high_po"
expect tests/cases/resistors_narrow.spice 1 "XR2 (0.35 um)"
expect tests/cases/resistors_no_width.spice 1 "XR1 (no width)"
expect tests/cases/missing.spice 1 "cannot read"
exit [expr {$failures > 0}]
