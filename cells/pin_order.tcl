# Fails when a symbol's pins are not in the netlist's port order
lassign $argv symbol netlist

proc expand {name} {
    if {[regexp {^(.*)\[(\d+):(\d+)\]$} $name -> base high low]} {
        set bits {}
        set step [expr {$high >= $low ? -1 : 1}]
        for {set i $high} {$i != $low + $step} {incr i $step} {
            lappend bits "$base\[$i\]"
        }
        return $bits
    }
    return [list $name]
}

set pin_pattern "^B 5 .*\\{name=(\[^ \}\]+)"
set pins {}
set file [open $symbol]
foreach line [split [read $file] \n] {
    if {[regexp $pin_pattern $line -> name]} {
        lappend pins {*}[expand $name]
    }
}
close $file

set ports {}
set file [open $netlist]
foreach line [split [read $file] \n] {
    if {[regexp {^\.subckt\s+\S+\s+(.*)$} $line -> rest]} {
        set ports [regexp -all -inline {\S+} $rest]
        break
    }
}
close $file

if {$ports eq {} || $pins ne $ports} {
    puts stderr "pin order: $symbol has {$pins}, $netlist has {$ports}"
    exit 1
}
