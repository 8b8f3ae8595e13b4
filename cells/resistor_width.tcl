# Fails when a res_high_po in a netlist is narrower than 1.41 um
set minimum 1.41
set netlist [lindex $argv 0]
if {[catch {open $netlist} file]} {
    puts stderr "resistor width: cannot read $netlist"
    exit 1
}
set text [string map {"\n+" " "} [read $file]]
close $file

set count 0
set narrow {}
foreach line [split $text \n] {
    if {![regexp -nocase {^\s*(x\S+)\s.*sky130_fd_pr__res_high_po(_\d+p\d+)?\s} "$line " -> name suffix]} {
        continue
    }
    incr count
    if {$suffix ne ""} {
        set width [string map {p .} [string range $suffix 1 end]]
    } elseif {![regexp -nocase {\sW\s*=\s*([0-9.eE+-]+)} $line -> width]} {
        lappend narrow "$name (no width)"
        continue
    }
    if {![string is double -strict $width] || $width < $minimum} {
        lappend narrow "$name ($width um)"
    }
}

if {$narrow ne {}} {
    puts stderr "resistor width: under $minimum um in $netlist: [join $narrow {, }]"
    exit 1
}
puts "resistor width: $count res_high_po in $netlist, none under $minimum um"
