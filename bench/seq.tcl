#!/usr/bin/env tclsh
# Sequencer bench: the checks around the model and the reset test, in Icarus

# A count printed exactly once as "NAME = N". A missing, repeated or
# garbled count is an error, never a zero.
proc count {text name} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp "^\\s*$name\\M" $line]} {
            continue
        }
        if {![regexp "^$name = (\\d+)\$" $line -> value]} {
            error "$name: unparsed count in \"$line\""
        }
        lappend found [scan $value %d]
    }
    if {[llength $found] == 0} {
        error "$name: no count printed"
    }
    if {[llength $found] > 1} {
        error "$name: printed [llength $found] times"
    }
    return [lindex $found 0]
}

proc read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Runs a command with its output in a log. A non-zero exit is an error.
proc run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        if {[file exists $log]} {
            puts stderr [read_text $log]
        }
        error "[lindex $args 0] failed: $message"
    }
    return [read_text $log]
}

# Lines worth seeing in the sign-off log
proc show {title text} {
    foreach line [split $text \n] {
        if {[regexp {^(FAIL|unknown |case |normal pulse|every code|checks)} $line]} {
            puts "$title: $line"
        }
    }
}

proc self_test {} {
    set failures 0
    foreach {file name expected} {
        seq_counts_good.log     failures        3
        seq_counts_good.log     unknown_outputs 0
        seq_counts_missing.log  failures        error
        seq_counts_garbled.log  failures        error
        seq_counts_garbled.log  unknown_outputs error
        seq_counts_twice.log    failures        error
    } {
        if {[catch {count [read_text tests/cases/$file] $name} result]} {
            set result error
        }
        if {$result eq $expected} {
            puts "ok   $file $name: $result"
        } else {
            puts "FAIL $file $name: $result, expected $expected"
            incr failures
        }
    }
    return $failures
}

proc main {} {
    global env
    if {[info exists env(SIGNOFF_DIR)]} {
        set work $env(SIGNOFF_DIR)
    } else {
        set work build/seq
    }
    file mkdir $work

    # bench around the model
    run $work/seq_bench_compile.log iverilog -g2012 -I bench -o $work/seq_bench.vvp -s seq_bench \
        bench/seq_bench.sv rtl/raivel_seq.sv model/raivel_model.sv
    set text [run $work/seq_bench.log vvp -n $work/seq_bench.vvp \
        +model_params=model/nominal.params]
    show bench $text
    set failures [count $text failures]

    # reset test, with the inputs driven from time zero and unknown until release
    run $work/seq_reset_compile.log iverilog -g2012 -I bench -o $work/seq_reset.vvp -s seq_reset \
        bench/seq_reset.sv rtl/raivel_seq.sv
    set unknown 0
    foreach {variant plusargs} {driven {} unknown +inputs_unknown} {
        set text [run $work/seq_reset_$variant.log vvp -n $work/seq_reset.vvp {*}$plusargs]
        show "reset, inputs $variant" $text
        set found [count $text unknown_outputs]
        puts "reset test with the inputs $variant until release: $found unknown outputs"
        incr unknown $found
    }

    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

if {$argv eq "--self-test"} {
    exit [expr {[self_test] > 0}]
}
if {[catch main message]} {
    puts stderr "seq: $message"
    exit 1
}
