# Writes the pulse deck with converged tolerances: reltol 1e-6, chgtol 1e-17
# and abstol 1 pA, as the hold bench's held value converged at. Every other
# line stays as CI runs it.
# usage: tclsh scripts/converged_deck.tcl PULSE.sp OUT.sp

set converged ".option xtrtol=7 reltol=1e-6 abstol=1e-12 chgtol=1e-17 klu"

lassign $argv deck_path out_path
if {$out_path eq ""} {
    puts stderr "usage: converged_deck.tcl PULSE.sp OUT.sp"
    exit 1
}
set file [open $deck_path]
set text [read $file]
close $file
set count [regsub -all -line {^\.option .*$} $text $converged text]
if {$count != 1} {
    puts stderr "converged_deck: $deck_path has $count .option lines, expected 1"
    exit 1
}
file mkdir [file dirname $out_path]
set file [open $out_path w]
puts -nonewline $file $text
close $file
