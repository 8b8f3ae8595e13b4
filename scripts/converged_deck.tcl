# Writes the pulse deck with other solver tolerances on its options line
# (xtrtol and KLU kept), every other line as CI runs it.
# usage: tclsh scripts/converged_deck.tcl PULSE.sp OUT.sp "reltol=... ..."

lassign $argv deck_path out_path tolerances
if {$tolerances eq ""} {
    puts stderr "usage: converged_deck.tcl PULSE.sp OUT.sp \"reltol=... ...\""
    exit 1
}
set file [open $deck_path]
set text [read $file]
close $file
set count [regsub -all -line {^\.option .*$} $text ".option xtrtol=7 $tolerances klu" text]
if {$count != 1} {
    puts stderr "converged_deck: $deck_path has $count .option lines, expected 1"
    exit 1
}
file mkdir [file dirname $out_path]
set file [open $out_path w]
puts -nonewline $file $text
close $file
