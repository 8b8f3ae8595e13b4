# Model bench at one corner

proc fail {message} {
    puts stderr "model fit: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set root [pwd]
set dir $env(SIGNOFF_DIR)
foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [file join $root model nominal.params]] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
if {![string is double -strict $env(SIGNOFF_VDD)]} {
    fail "SIGNOFF_VDD is not a number: $env(SIGNOFF_VDD)"
}

source [file join [file dirname [file normalize [info script]]] parameters.tcl]

proc read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc write_text {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# "name = number" lines of a log; every name asked for must be there
proc figures {log names} {
    set found {}
    foreach line [split [read_text $log] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            fail "$log has no figure $name"
        }
        set value [dict get $found $name]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            fail "$log: $name is not a finite number ($value)"
        }
    }
    return $found
}

# Runs a deck of the project (path from its root) on the corner's models and
# netlist. ngspice exits 0 after a failed measure, so its log is searched for
# errors as well.
proc spice {path names} {
    global root dir env
    set name [file rootname [file tail $path]]
    set lines [split [read_text [file join $root $path]] \n]
    set deck [lindex $lines 0]\n
    append deck ".include \"$env(SIGNOFF_HEADER)\"\n"
    append deck ".include \"$env(SIGNOFF_NETLIST)\"\n"
    foreach line [lrange $lines 1 end] {
        # the shared rig files are named from the project's root
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include \"[file join $root $path]\""
        }
        append deck $line\n
    }
    write_text [file join $dir $name.sp] $deck

    set log [file join $dir $name.log]
    if {[catch {exec sh -c "cd '$dir' && ngspice -b $name.sp > $name.log 2>&1"} message]} {
        fail "ngspice $name failed: $message (see $log)"
    }
    foreach line [split [read_text $log] \n] {
        if {[regexp -nocase {^\s*error|failed!|timestep too small|singular matrix} $line]} {
            fail "$name: $line (see $log)"
        }
    }
    return [figures $log $names]
}

# Runs a compiled testbench in Icarus; $fatal and $error exit non-zero
proc icarus {name image arguments names} {
    global dir
    set log [file join $dir $name.log]
    if {[catch {exec sh -c "cd '$dir' && vvp -n $image $arguments > $name.log 2>&1"} message]} {
        fail "vvp $name failed: $message (see $log)"
    }
    foreach line [split [read_text $log] \n] {
        if {[regexp -nocase {fatal|error} $line]} {
            fail "$name: $line (see $log)"
        }
    }
    return [figures $log $names]
}

# sink array: code 0, each bit alone, full scale at 3 V and at the trim ends
set bits {1 2 4 8 16 32}
set names {sink_code0 sink_code63 sink_trim0 sink_trim31 sink_full_3v}
foreach bit $bits {
    lappend names sink_code$bit
}
set sink [spice model/sink_fit.sp $names]

# monitor, hold and comparator
set monitor [spice model/monitor_fit.sp {monitor_gain monitor_offset hold_pedestal comparator_offset comparator_step comparator_delay trip_error_mv}]

# bridge switches and short
set bridge [spice model/bridge_fit.sp {r_short r_switch bridge_current_ua}]

# fitted parameters
dict set fitted vdd $env(SIGNOFF_VDD)
set fitted [dict merge $fitted [sink_parameters $sink]]
foreach name {monitor_gain monitor_offset hold_pedestal comparator_offset comparator_delay} {
    dict set fitted $name [dict get $monitor $name]
}
foreach name {r_short r_switch} {
    dict set fitted $name [dict get $bridge $name]
}

# Parameter file: the fitted values in place of the design values. The bench's
# own values (rail, C_S and its coefficient, C_DL, R_S, charger) stay.
set text "# Fitted by model/fit.tcl at corner $env(SIGNOFF_CORNER), VDD $env(SIGNOFF_VDD) V, from transistor block runs; other values are the design values\n"
set written {}
foreach line [split [read_text [file join $root model nominal.params]] \n] {
    if {![regexp {^\s*(\w+)\s+(\S+)\s*(#.*)?$} $line -> name value]} continue
    if {[dict exists $fitted $name]} {
        set value [dict get $fitted $name]
        append text [format "%s %.10g\n" $name $value]
    } else {
        append text "$name $value\n"
    }
    lappend written $name
}
dict for {name value} $fitted {
    if {$name ni $written} {
        fail "fitted $name has no line in model/nominal.params"
    }
}
set params [file join $dir model.params]
write_text $params $text
puts -nonewline $text

# the transistors' own staircase, a run of the DNL bench's deck
spice bench/dnl.sp {}
if {![file exists [file join $dir dnl_codes.txt]]} {
    fail "the staircase run wrote no dnl_codes.txt"
}

# model in Icarus
set model [file join $root model raivel_model.sv]
foreach {image sources} [list \
        staircase.vvp [list [file join $root model staircase_tb.sv] $model] \
        pulse.vvp [list [file join $root model pulse_tb.sv] $model [file join $root rtl raivel_seq.sv]]] {
    if {[catch {exec iverilog -g2012 -o [file join $dir $image] {*}$sources 2>@1} message]} {
        fail "iverilog $image failed: $message"
    }
}
icarus model_staircase staircase.vvp "+model_params=$params +out=model_staircase.txt" {}

# agreement over every code
if {[catch {exec tclsh [file join $root model agreement.tcl] \
        [file join $dir dnl_codes.txt] [file join $dir model_staircase.txt] 2>@1} agreement]} {
    fail "agreement: $agreement"
}
puts $agreement
write_text [file join $dir agreement.log] $agreement\n
figures [file join $dir agreement.log] {code_error_lsb lsb_ua worst_code}

# one real-time pulse, then 1,000 at 200 Hz
set single [icarus pulse_single pulse.vvp "+model_params=$params +pulses=1" {residual_first_mv charge_ratio_first tskip timeouts}]
set train [icarus pulse_train pulse.vvp "+model_params=$params +pulses=1000 +period_us=5000" {vdl_last_end_mv vdl_after_train_mv tskip timeouts pulses}]
puts [pulse_figures $single $train]
puts [format "transistor_trip_error_mv = %.5f" [dict get $monitor trip_error_mv]]
