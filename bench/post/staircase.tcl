# Code staircase reader of the linearity and model agreement scripts. The caller defines fail.

# 64 lines of code and current, codes 0 to 63 in order
proc read_staircase {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set currents {}
    foreach line $lines {
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            fail "$path: expected code and current, got '$line'"
        }
        lassign $fields code current
        if {![string is double -strict $code] || ![string is double -strict $current]
                || [regexp -nocase {nan|inf} $current]} {
            fail "$path: not a finite number in '$line'"
        }
        if {abs($code - [llength $currents]) > 1e-6} {
            fail "$path: code $code out of order, expected [llength $currents]"
        }
        lappend currents $current
    }
    if {[llength $currents] != 64} {
        fail "$path: expected 64 codes, found [llength $currents]"
    }
    return $currents
}
