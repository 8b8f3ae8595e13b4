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

# For a test of a bench's measuring lines: a fresh build/tests/NAME as
# ::tmpdir, and the text of bench/DECK ($::root is the project's root)
proc deck_test {name deck} {
    set ::tmpdir [file join $::root build tests $name]
    file delete -force $::tmpdir
    file mkdir $::tmpdir
    return [read_text [file join $::root bench $deck]]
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

# A deck that must print none of the figures NAMES: ngspice failing counts too
proc expect_no_figure {name deck names} {
    if {[catch {figures $deck} result]} {
        puts "ok   $name: ngspice failed"
        return
    }
    set present 0
    set found {}
    foreach figure $names {
        lappend found "$figure [shown $result $figure]"
        if {[dict exists $result $figure]} {
            set present 1
        }
    }
    check "$name: no [join $names { or }] ([join $found {, }])" {!$present}
}

# A script that must fail, such as reading a deck with a line taken out
proc expect_error {name script} {
    if {[catch {uplevel 1 $script}]} {
        puts "ok   $name"
    } else {
        puts "FAIL $name: no error"
        incr ::failures
    }
}

proc check {name condition} {
    if {[uplevel 1 [list expr $condition]]} {
        puts "ok   $name"
    } else {
        puts "FAIL $name"
        incr ::failures
    }
}

# The lines of a deck from the one starting with $first to the one starting with $last
proc lines_between {text first last} {
    set start [string first "\n$first" $text]
    set stop [string first "\n$last" $text $start]
    if {$start < 0 || $stop < 0} {
        error "no lines from '$first' to '$last'"
    }
    set end [string first "\n" $text [expr {$stop + 1}]]
    return [string range $text [expr {$start + 1}] [expr {$end - 1}]]
}

# A figure within tolerance of its known value
proc near {result name value tolerance} {
    expr {[dict exists $result $name] && abs([dict get $result $name] - $value) <= $tolerance}
}

# A figure for a message, or none
proc shown {result name} {
    if {[dict exists $result $name]} {
        return [dict get $result $name]
    }
    return none
}
