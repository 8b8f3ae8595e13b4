#!/usr/bin/env tclsh
# scripts/converged_deck.tcl: the pulse deck with its options line replaced

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib.tcl]

set ::tmpdir [file join $root build tests converged_deck]
file delete -force $::tmpdir
file mkdir $::tmpdir
set script [file join $root scripts converged_deck.tcl]

proc write_deck {name text} {
    set path [file join $::tmpdir $name]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

# the bench itself: one options line, replaced, every other line kept
set out [file join $::tmpdir pulse_converged.sp]
exec tclsh $script [file join $root bench pulse.sp] $out "reltol=1e-6 abstol=1e-12 chgtol=1e-17 vntol=1e-9"
set before [split [read_text [file join $root bench pulse.sp]] \n]
set after [split [read_text $out] \n]
set changed {}
foreach old $before new $after {
    if {$old ne $new} {
        lappend changed $new
    }
}
check "one line changed ([llength $changed])" {[llength $changed] == 1}
check "it sets the given tolerances and keeps xtrtol and KLU" \
    {[lindex $changed 0] eq ".option xtrtol=7 reltol=1e-6 abstol=1e-12 chgtol=1e-17 vntol=1e-9 klu"}

# decks with no options line or two must be refused
foreach {name text} {
    none.sp "title\nR1 a 0 1\n.end\n"
    two.sp "title\n.option reltol=1e-3\n.option abstol=1e-9\nR1 a 0 1\n.end\n"
} {
    set path [write_deck $name $text]
    expect_error "$name is refused" {exec tclsh $script $path [file join $::tmpdir out_$name] reltol=1e-6}
}
expect_error "no tolerances are refused" {exec tclsh $script [file join $root bench pulse.sp] $out}

if {$failures} {
    puts "$failures failed"
    exit 1
}
puts "all passed"
