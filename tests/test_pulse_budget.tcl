#!/usr/bin/env tclsh
# Known-answer checks of the residual budget lines in bench/pulse.sp

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib.tcl]

set pulse [deck_test pulse_budget pulse.sp]

# the budget lines and what they stand on
proc measuring_lines {text} {
    return [join [list \
        [lines_between $text "let vdl = " "let i_el = "] \
        [lines_between $text "let vth = " "let td_edge = "] \
        [lines_between $text "meas tran t_c1 " "meas tran t_s2 "] \
        [lines_between $text "let t_end2 = " "let t_end2 = "] \
        [lines_between $text "meas tran i_cath " "meas tran q_anod "] \
        [lines_between $text "* decision to bridge off, in clock cycles" "* VCS current around each edge"] \
        [lines_between $text "let trip_to_off_cycles = " "let strobe_to_off_cycles = "] \
        [lines_between $text "* budget lines" "* peak VCS current at the edges"] \
        [lines_between $text "print trip_to_off_cycles " "print tskip_setting "]] \n]
}
set measuring [measuring_lines $pulse]

set budget_figures {cathodic_strobes anodic_strobes mv_per_strobe budget_sum budget_skip
    budget_cs budget_vcs_other budget_hold budget_lag budget_quantisation budget_stop}

# the figures that need VOUT's crossing of VHOLD
set crossing_figures {budget_cs budget_vcs_other budget_hold budget_lag budget_quantisation budget_sum}

# The known answers are read from a print line of our own, which holds only
# vectors of the transient plot. A print line that mixes in a .csparam puts
# the plot's name before every figure on it (test_pulse_print checks the
# bench's own lines for that).
set own_print "print [join $budget_figures] strobe_to_off_cycles hold_change_mv"

# Two pulses on ideal sources, 100 ns clock rising through 0.9 V at 21 ns
# past each 100 ns, times in us. Pulse 2: CATH 12.005 to 32.005 with +700 uA
# from 12.005 until it falls to zero by 32.015 (a strobe is 70 pC), TSKIP 2
# so the monitor is released at 12.255, SAMPLE falls at 35.105, the anodic
# release at 41.905, ANOD from 42.005 with -720 uA from 42.015 until $off,
# then falling to zero in 20 ns. VOUT rises at 2 mV a strobe through
# VHOLD's last value at $cross (never, if $cross is none), VHOLD is 1.0 V
# and steps by $step_mv at 50, CMP rises through 0.9 V at $decision +
# 0.0025. $volts holds C_S at 12.255, 35.105, 41.905 and $cross. C_S starts
# at 5.0 V, is flat from 41.905 to 42.005 and droops at 7.2 mV/us after
# $cross.
proc budget_deck {k volts cross step_mv decision off {extra ""}} {
    lassign $volts v_release_c v_sample v_release_a v_cross
    set hold_end [expr {1.0 + $step_mv / 1000.0}]
    if {$cross eq "none"} {
        set vout "0 0.3 41.9u 0.3 41.91u 0.6 50u 0.95 65u 0.95"
        set cross 62.0
    } else {
        set vout_release [expr {$hold_end - 0.02 * ($cross - 41.91)}]
        set vout "0 0.3 41.9u 0.3 41.91u $vout_release 65u [expr {$hold_end + 0.02 * (65 - $cross)}]"
    }
    set cs_end [expr {$v_cross - 0.0072 * ($off + 0.02 - $cross)}]
    set cmp_rise [expr {$decision + 0.005}]
    set anod_fall [expr {$off + 0.01}]
    set ndl_zero [expr {$off + 0.02}]
    return "pulse budget known answer
.csparam tclk=100n
.csparam rs_ohm=2000
.csparam cdl_farad=40n
.csparam cs_nominal=0.1u
.csparam cs_coefficient=$k
.csparam tskip=2
.subckt fake
Vout vout 0 pwl($vout)
Vhold vhold 0 pwl(0 1.0 50u 1.0 50.01u $hold_end 65u $hold_end)
.ends
Xdut fake
Vdd vdd_src 0 1.8
Vea ea 0 0
Veb eb 0 0
Vndl ndl 0 pwl(0 0 1.9u 0 1.91u 1.4 4.1u 1.4 4.11u 0 4.9u 0 4.91u -1.4 7u -1.4 7.01u 0
+ 11.995u 0 12.005u 1.4 32.005u 1.4 32.015u 0 42.005u 0 42.015u -1.44 ${off}u -1.44 ${ndl_zero}u 0 65u 0)
Vcath cath 0 pwl(0 0 2u 0 2.01u 1.8 4u 1.8 4.01u 0 12u 0 12.01u 1.8 32u 1.8 32.01u 0 65u 0)
Vanod anod 0 pwl(0 0 5u 0 5.01u 1.8 7u 1.8 7.01u 0 42u 0 42.01u 1.8 ${off}u 1.8 ${anod_fall}u 0 65u 0)
Vshort short 0 pwl(0 0 8u 0 8.01u 1.8 9u 1.8 9.01u 0 63.5u 0 63.51u 1.8 64.5u 1.8 64.51u 0 65u 0)
Vsample sample 0 pwl(0 0 4.2u 0 4.21u 1.8 4.5u 1.8 4.51u 0 32.1u 0 32.11u 1.8 35.1u 1.8 35.11u 0 65u 0)
Vmon_rst mon_rst 0 pwl(0 1.8 12.25u 1.8 12.26u 0 35.2u 0 35.21u 1.8 41.9u 1.8 41.91u 0 63.6u 0 63.61u 1.8 65u 1.8)
Vclk clk 0 pulse(0 1.8 20n 2n 2n 48n 100n)
Vcmp cmp 0 pwl(0 0 6.5u 0 6.505u 1.8 6.55u 1.8 6.555u 0 ${decision}u 0 ${cmp_rise}u 1.8 65u 1.8)
Vcs cs 0 pwl(0 5.0 12.005u 5.0 12.255u $v_release_c 35.105u $v_sample 41.905u $v_release_a
+ 42.005u $v_release_a ${cross}u $v_cross ${ndl_zero}u $cs_end 65u $cs_end)
.control
set num_threads=1
tran 2n 65u 0 2n
$::measuring
$extra
.endc
.end"
}

proc budget_figures {args} {
    return [figures [budget_deck {*}$args $::own_print]]
}

proc expect_figures {label result known} {
    foreach {name value tolerance} $known {
        check "$label: $name = [shown $result $name], expected $value" {[near $result $name $value $tolerance]}
    }
}

# budget_sum must equal anodic_strobes whatever the lines hold
proc expect_identity {label result} {
    check "$label: budget_sum [shown $result budget_sum] equals anodic_strobes [shown $result anodic_strobes]" \
        {[dict exists $result budget_sum] && [dict exists $result anodic_strobes]
         && abs([dict get $result budget_sum] - [dict get $result anodic_strobes]) < 0.002}
}

# Linear C_S that gives exactly the electrode's charge in both windows:
# 13828.5 pC from 12.255 to 35.105 (0.138285 V), 14641.2 pC from 41.905 to
# the crossing at 62.345 (0.146412 V), and 175 pC before the release. VHOLD
# rises by 2.5 mV, which is 1.25 strobes of VOUT. The strobe at 62.421
# decides, and the current falls through 350 uA at 62.5103. The anodic
# excess is (14760 - 14003.5) / 70 strobes, of which 76 ns of 720 uA go to
# quantisation and 89 ns (with the fall) to the stop.
set linear_volts {4.99825 4.859965 4.857965 4.711553}
set result [budget_figures 0 $linear_volts 62.345 2.5 62.431 62.5]
expect_figures "linear C_S" $result {
    cathodic_strobes     200.05    0.01
    anodic_strobes       10.807143 0.005
    mv_per_strobe        1.75      0.001
    budget_skip          -2.5      0.005
    budget_cs            0         0.005
    budget_vcs_other     0         0.005
    budget_hold          1.25      0.005
    budget_lag           10.36     0.005
    budget_quantisation  0.781714  0.005
    budget_stop          0.915429  0.005
    strobe_to_off_cycles 0.892778  0.005
    hold_change_mv       2.5       0.005
}
expect_identity "linear C_S" $result

# The same with a 20 mV kick on VOUT that carries it across VHOLD for 5 ns
# at 62.325, between the quiet instants 62.291 and 62.391: the crossing is
# still the interpolated one at 62.345
set kicked [budget_deck 0 $linear_volts 62.345 2.5 62.431 62.5 $own_print]
regexp {Vout vout 0 pwl\(([^)]*)\)} $kicked -> points
set kick_points {}
set inserted 0
foreach {time value} $points {
    if {!$inserted && [string trimright $time u] > 62.325} {
        set base [expr {$value - 0.02 * ([string trimright $time u] - 62.3225)}]
        lappend kick_points 62.3225u $base 62.3235u [expr {$base + 0.02}] 62.3275u [expr {$base + 0.02}] \
            62.3285u [expr {$base + 0.02 * 0.006}]
        set inserted 1
    }
    lappend kick_points $time $value
}
set kicked [string map [list "pwl($points)" "pwl($kick_points)"] $kicked]
set result [figures $kicked]
expect_figures "kick across VHOLD before the crossing" $result {
    budget_lag           10.36     0.005
    budget_quantisation  0.781714  0.005
}

# The same waveforms at -4%/V: C_S gives 13591.143 pC over the cathodic
# window and 14474.431 pC over the anodic one, 237.357 pC and 166.769 pC
# less than the electrode, and the windows' capacitances differ by 577.39 pF
set result [budget_figures -0.04 $linear_volts 62.345 2.5 62.431 62.5]
expect_figures "C_S at -4%/V" $result {
    anodic_strobes       10.807143 0.005
    budget_skip          -2.5      0.005
    budget_cs            1.140642  0.005
    budget_vcs_other     -1.0084   0.005
    budget_hold          1.25      0.005
    budget_lag           10.227758 0.005
    budget_quantisation  0.781714  0.005
    budget_stop          0.915429  0.005
}
expect_identity "C_S at -4%/V" $result

# C_S gives 35 pC more than the electrode in the cathodic window only. VHOLD
# falls by 1.5 mV, VOUT crosses at 58.637, the strobe at 58.721 decides and
# the current falls through 350 uA at 58.8403.
set result [budget_figures 0 {4.99825 4.859615 4.857615 4.7379006} 58.637 -1.5 58.731 58.83]
expect_figures "more C_S charge, cathodic window" $result {
    anodic_strobes       -26.941429 0.005
    budget_skip          -2.5       0.005
    budget_cs            0          0.005
    budget_vcs_other     0.5        0.005
    budget_hold          -0.75      0.005
    budget_lag           -26.279429 0.005
    budget_quantisation  0.864      0.005
    budget_stop          1.224      0.005
    strobe_to_off_cycles 1.192778   0.005
    hold_change_mv       -1.5       0.005
}
expect_identity "more C_S charge, cathodic window" $result

# C_S gives 49 pC more than the electrode in the anodic window only, and
# VHOLD holds still. VOUT crosses at 60.96 and the strobe at 61.021 decides.
set result [budget_figures 0 {4.99825 4.859965 4.857965 4.721035} 60.96 0 61.031 61.15]
expect_figures "more C_S charge, anodic window" $result {
    anodic_strobes       -3.078571 0.005
    budget_vcs_other     -0.7      0.005
    budget_hold          0         0.005
    budget_lag           -1.935714 0.005
    budget_quantisation  0.627429  0.005
    budget_stop          1.429714  0.005
    strobe_to_off_cycles 1.392778  0.005
}
expect_identity "more C_S charge, anodic window" $result

# VOUT stays 50 mV below VHOLD: no crossing and no figure that needs one
expect_no_figure "VOUT never reaches VHOLD" \
    [budget_deck 0 $linear_volts none 0 62.431 62.5 $own_print] $crossing_figures

# without the crossing's meas line the figures that need it must not appear
set measuring [measuring_lines [string map {"  let t_cross = " "*  let t_cross = "} $pulse]]
expect_no_figure "deck without the t_cross line" \
    [budget_deck 0 $linear_volts 62.345 2.5 62.431 62.5 $own_print] $crossing_figures

if {$failures} {
    puts "$failures failed"
    exit 1
}
puts "all passed"
