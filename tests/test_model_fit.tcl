# Tests of model/fit.tcl: a run that can't be made must fail, never print a figure
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib.tcl]

set tmpdir [file join $root build tests model_fit]
file delete -force $tmpdir
file mkdir $tmpdir

# a header with no models and a netlist that is not SPICE
set header [file join $tmpdir header.spice]
set netlist [file join $tmpdir cells.spice]
set file [open $header w]
puts $file "* no models"
close $file
set file [open $netlist w]
puts $file ".subckt ref VDD\nnot a device line\n"
close $file

proc fit {settings} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
        unset -nocomplain ::env($name)
    }
    array set ::env $settings
    set status [catch {exec sh -c "cd '$::root' && tclsh model/fit.tcl" 2>@1} output]
    return [list $status [regexp -line {^code_error_lsb = } $output] $output]
}

set good [list SIGNOFF_DIR $tmpdir SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist \
    SIGNOFF_VDD 1.8 SIGNOFF_CORNER tt]

# no environment
lassign [fit {}] status printed
check "no environment" {$status != 0 && !$printed}

# header missing
set settings $good
dict set settings SIGNOFF_HEADER [file join $tmpdir missing.spice]
lassign [fit $settings] status printed
check "header missing" {$status != 0 && !$printed}

# supply not a number
set settings $good
dict set settings SIGNOFF_VDD 1.8V
lassign [fit $settings] status printed
check "supply garbled" {$status != 0 && !$printed}

# ngspice fails on the netlist
lassign [fit $good] status printed output
check "simulation fails" {$status != 0 && !$printed && [string match "*sink_fit*" $output]}

# Parameter arithmetic on figures with a known answer. Bits of 11.0, 22.3,
# 44.1, 89.0, 177.2 and 356.4 uA over 2 uA at code 0, trim ends at 1 - 16 %
# and 1 + 15 % of the 700 uA, and 0.35 % more at 3 V than at 2 V.
proc fail {message} {
    error $message
}
source [file join $root model parameters.tcl]

proc sink_figures {case} {
    set found {}
    foreach line [split [read_text [file join $::here cases model_fit_$case.txt]] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

set sink [sink_figures sink]
if {[catch {sink_parameters $sink} fitted]} {
    puts "FAIL sink parameters: $fitted"
    incr failures
    set fitted {}
}
proc fitted {name} {
    if {[dict exists $::fitted $name]} {
        return [dict get $::fitted $name]
    }
    return none
}
proc expect {name want tolerance} {
    set got [fitted $name]
    check "$name = $got, expected $want" {[string is double -strict $got] && abs($got - $want) <= $tolerance}
}
expect i_code0 2e-6 1e-15
foreach index {0 1 2 3 4 5} want {11.0e-6 22.3e-6 44.1e-6 89.0e-6 177.2e-6 356.4e-6} {
    expect i_bit$index $want 1e-12
}
expect trim_step 0.01 1e-9
expect sink_conductance 0.0035 1e-9

# the model's own sink current gives back every figure it was fitted on
proc model_current {code trim volts} {
    set sum 0.0
    for {set index 0} {$index < 6} {incr index} {
        if {$code & (1 << $index)} {
            set sum [expr {$sum + [fitted i_bit$index]}]
        }
    }
    set source [expr {[fitted i_code0] + (1 + [fitted trim_step] * ($trim - 16)) * $sum}]
    return [expr {$source * (1 + [fitted sink_conductance] * ($volts - 2.0))}]
}
set worst 0.0
if {[catch {
    foreach {name code trim volts} {sink_code0 0 16 2 sink_code1 1 16 2 sink_code2 2 16 2 sink_code4 4 16 2
            sink_code8 8 16 2 sink_code16 16 16 2 sink_code32 32 16 2 sink_code63 63 16 2
            sink_trim0 63 0 2 sink_trim31 63 31 2 sink_full_3v 63 16 3} {
        set worst [expr {max($worst, abs([model_current $code $trim $volts] - [dict get $sink $name]))}]
    }
} message]} {
    set worst $message
}
check "model current with the fitted parameters gives back each run, worst [format %.3g $worst] A" \
    {[string is double -strict $worst] && $worst < 1e-12}

# the runs are made where the arithmetic and the model take them: sink at
# 2 V and 3 V, trim ends 0 and 31 about 16
set fit_deck [read_text [file join $root model sink_fit.sp]]
set rig [read_text [file join $root bench ref_rig.inc]]
set model [read_text [file join $root model raivel_model.sv]]
check "sink held at 2 V in the rig, 3 V in the fit's last run" \
    {[regexp -line {^Vsink SINK 0 2$} $rig] && [regexp -line {^alter vsink dc = 3$} $fit_deck]}
check "trim runs at 0 and 31 about 16" \
    {[regexp -line {^\.param trim=16$} $fit_deck] && [regexp -line {^foreach trim 0 31$} $fit_deck]
     && [regexp -line {^alterparam trim = 16$} $fit_deck]}
check "model fitted at 2 V and trim 16" \
    {[regexp {V_SINK_FIT = 2\.0;} $model] && [regexp {trim_step \* \(real'\(TRIM\) - 16\.0\)} $model]}

# runs that give no parameters
foreach {case reason} {sink_flat "full scale not above code 0" sink_garbled "a figure not a number"
        sink_missing "code 8 missing"} {
    set status [catch {sink_parameters [sink_figures $case]} message]
    check "$reason is refused ([string range $message 0 60])" {$status != 0}
}

# real-time figures: magnitudes and signs of the residuals, timeouts of both runs
set single {residual_first_mv -7.25 charge_ratio_first 1.0125 tskip 3 timeouts 0}
set train {vdl_last_end_mv 3.5 vdl_after_train_mv -0.125 tskip 3 timeouts 1 pulses 1000}
set status [catch {pulse_figures $single $train} text]
set want "residual_realtime_mv = 7.25000
residual_realtime_signed_mv = -7.25000
residual_1000_mv = 3.50000
residual_1000_signed_mv = 3.50000
vdl_after_train_mv = -0.12500
charge_ratio_realtime = 1.012500
tskip = 3
timeouts = 1"
check "pulse figures of -7.25 mV, 3.5 mV, TSKIP 3 and one timeout" {$status == 0 && $text eq $want}
dict set train pulses 999
check "a train of 999 pulses is refused" {[catch {pulse_figures $single $train}]}
dict set train pulses 1000
dict set train tskip 10
check "a train with another TSKIP is refused" {[catch {pulse_figures $single $train}]}
dict set train tskip 3
dict unset single residual_first_mv
check "a pulse run without its residual is refused" {[catch {pulse_figures $single $train}]}

if {$failures} {
    puts "$failures failed"
    exit 1
}
puts "all passed"
