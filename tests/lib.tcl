# Helpers shared by the project's Tcl tests. A test sets ::tmpdir before it
# calls figures, and counts its failures in ::failures.

set failures 0
set decks 0

proc read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Runs a deck and returns its "name = number" figures as a dict
proc figures {deck} {
    set path [file join $::tmpdir [incr ::decks].sp]
    set file [open $path w]
    puts $file $deck
    close $file
    if {[catch {exec ngspice -b $path 2>@1} log]} {
        error "ngspice failed: [string range $log 0 300]"
    }
    set found {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+)\s*=\s*([-+0-9.eE]+)} $line -> name value] && [string is double -strict $value]} {
            dict set found $name $value
        }
    }
    return $found
}

proc check {name condition} {
    if {[uplevel 1 [list expr $condition]]} {
        puts "ok   $name"
    } else {
        puts "FAIL $name"
        incr ::failures
    }
}
