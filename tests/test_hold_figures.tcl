#!/usr/bin/env tclsh
# Known-answer checks of droop_mv, droop_signed_mv, gap_mv and anodic_us in
# bench/hold.sp

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib.tcl]

set hold [deck_test hold_figures hold.sp]

proc measuring_lines {text} {
    return [lines_between $text "meas tran vhold_sample " "print droop_mv "]
}
set measuring [measuring_lines $hold]

# Ideal sources on the bench's time line (us): the strobe rises through
# 0.9 V 1 ns after 388.2 + n and falls 0.5 us later, VOUT ramps from 0.6 V
# at 453 at 1.25 mV/us up to $top V at 853, and VHOLD is the PWL $vhold.
proc hold_deck {vhold top} {
    return "hold figures known answer
Vhold vhold 0 pwl($vhold)
Vout vout 0 pwl(0 0.6 453u 0.6 853u $top)
Vclk clk 0 pulse(0 1.8 388.2u 2n 2n 498n 1u)
.control
set num_threads=1
tran 20n 860u 340u 20n
$::measuring
.endc
.end"
}

# VHOLD steps down by 1.5 mV at 600 us. VOUT crosses 0.9985 V at 771.8 us,
# the last strobe before it rises at 771.2, so VHOLD and VOUT are read at
# 771.9 (VOUT 0.998626 V).
set result [figures [hold_deck "0 1.0 600u 1.0 600.01u 0.9985" 1.1]]
check "droop_mv = [shown $result droop_mv], expected 1.5" {[near $result droop_mv 1.5 0.005]}
check "droop_signed_mv = [shown $result droop_signed_mv], expected -1.5" {[near $result droop_signed_mv -1.5 0.005]}
check "gap_mv = [shown $result gap_mv], expected -0.126" {[near $result gap_mv -0.126 0.005]}
check "anodic_us = [shown $result anodic_us], expected 318.8" {[near $result anodic_us 318.8 0.05]}

# the same step upwards: the sign turns, the crossing moves to 774.2 us and
# the reading to 773.9 (VOUT 1.001126 V)
set result [figures [hold_deck "0 1.0 600u 1.0 600.01u 1.0015" 1.1]]
check "upward: droop_mv = [shown $result droop_mv], expected 1.5" {[near $result droop_mv 1.5 0.005]}
check "upward: droop_signed_mv = [shown $result droop_signed_mv], expected +1.5" {[near $result droop_signed_mv 1.5 0.005]}
check "upward: gap_mv = [shown $result gap_mv], expected +0.374" {[near $result gap_mv 0.374 0.005]}
check "upward: anodic_us = [shown $result anodic_us], expected 321.2" {[near $result anodic_us 321.2 0.05]}

# VHOLD steps up by 0.8 mV at 773.3 us, after the crossing at 773.0. The
# reading 0.7 us after the last rising strobe (772.2) comes before the step;
# one taken after the last falling edge (772.7) would come after it.
set result [figures [hold_deck "0 1.0 773.3u 1.0 773.31u 1.0008" 1.1]]
check "step after the decision's strobe: droop_mv = [shown $result droop_mv], expected 0" {[near $result droop_mv 0 0.005]}

# VOUT stops at 0.9 V and never reaches VHOLD: no figure
expect_no_figure "VOUT never reaches VHOLD" [hold_deck "0 1.0" 0.9] droop_mv

expect_error "deck without the vhold_sample line is refused" {
    measuring_lines [string map {"meas tran vhold_sample" "* vhold_sample"} $hold]
}

if {$failures} {
    puts "$failures failed"
    exit 1
}
puts "all passed"
