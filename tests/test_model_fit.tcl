# Tests of model/fit.tcl: a run that can't be made must fail, never print a figure
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib.tcl]

set tmpdir [file join $root build tests model_fit]
file delete -force $tmpdir
file mkdir $tmpdir

# a header with no models and a netlist that is not SPICE
set header [file join $tmpdir header.spice]
set netlist [file join $tmpdir cells.spice]
set file [open $header w]
puts $file "* no models"
close $file
set file [open $netlist w]
puts $file ".subckt ref VDD\nnot a device line\n"
close $file

proc fit {settings} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
        unset -nocomplain ::env($name)
    }
    array set ::env $settings
    set status [catch {exec sh -c "cd '$::root' && tclsh model/fit.tcl" 2>@1} output]
    return [list $status [regexp -line {^code_error_lsb = } $output] $output]
}

set good [list SIGNOFF_DIR $tmpdir SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist \
    SIGNOFF_VDD 1.8 SIGNOFF_CORNER tt]

# no environment
lassign [fit {}] status printed
check "no environment" {$status != 0 && !$printed}

# header missing
set settings $good
dict set settings SIGNOFF_HEADER [file join $tmpdir missing.spice]
lassign [fit $settings] status printed
check "header missing" {$status != 0 && !$printed}

# supply not a number
set settings $good
dict set settings SIGNOFF_VDD 1.8V
lassign [fit $settings] status printed
check "supply garbled" {$status != 0 && !$printed}

# ngspice fails on the netlist
lassign [fit $good] status printed output
check "simulation fails" {$status != 0 && !$printed && [string match "*sink_fit*" $output]}

if {$failures} {
    puts "$failures failed"
    exit 1
}
puts "all passed"
