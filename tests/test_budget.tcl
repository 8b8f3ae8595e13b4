#!/usr/bin/env tclsh
# Tests of the residual budget tables in scripts/budget.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib.tcl]
source [file join $root scripts budget.tcl]

proc case_figures {name} {
    return [printed_figures [read_text [file join $::root tests cases budget_$name.log]]]
}

set kinds {base linear uncorrected ideal_hold fast_monitor}
set runs {}
foreach kind $kinds {
    dict set runs $kind [case_figures $kind]
}

# The base run's lines add up to 8.00 strobes against 8.03 of anodic excess,
# over 350 cathodic strobes at 2.0 mV a strobe. The other runs have scales of
# their own, which the table must not use. Excess at the crossing (anodic
# less quantisation and stop): base 6.03, linear 1.6, uncorrected 8.9, ideal
# hold 4.5, fast monitor 2.2.
set table [corner_table tt $runs]
set lines [split $table \n]
proc has_line {lines line} {
    expr {[lsearch -exact $lines $line] >= 0}
}
foreach line {
    "### tt"
    "| C_S voltage coefficient | +3.50 | +1.000 | +7.00 |"
    "| TSKIP and the fixed half cycle | -4.00 | -1.143 | -8.00 |"
    "| C_S charge against electrode charge in the windows | +0.25 | +0.071 | +0.50 |"
    "| held value change | +1.50 | +0.429 | +3.00 |"
    "| monitor lag, gain and pedestals | +4.75 | +1.357 | +9.50 |"
    "| strobe quantisation | +0.60 | +0.171 | +1.20 |"
    "| deciding strobe to bridge off | +1.40 | +0.400 | +2.80 |"
    "| **sum of the lines** | +8.00 | +2.286 | +16.00 |"
    "| **anodic excess, whole circuit** | +8.03 | +2.294 | +16.06 |"
    "Charge ratio 1.0229, residual +11.20 mV (signed), 2.000 mV a strobe, 350.0 cathodic strobes, TSKIP 5."
    "| C_S coefficient, uncorrected (linear C_S to -4%/V, TSKIP 0) | +7.30 | +2.086 | +14.60 |"
    "| TSKIP from the datasheet's formula | -2.87 | -0.820 | -5.74 |"
    "| held value and kickback (ideal hold, comparator inputs buffered) | +1.53 | +0.437 | +3.06 |"
    "| monitor at four times its currents | +3.83 | +1.094 | +7.66 |"
} {
    check "tt table: $line" {[has_line $lines $line]}
}

# the same runs in the opposite order give the same table
set reversed {}
foreach kind [lreverse $kinds] {
    dict set reversed $kind [dict get $runs $kind]
}
check "runs in the opposite order, same table" {[corner_table tt $reversed] eq $table}

# a missing or garbled figure, in the base run or in another, and a missing run
foreach {label kind case} {
    "base run without budget_lag" base base_missing
    "base run with budget_vcs_other = nan" base base_garbled
    "linear run without budget_stop" linear linear_missing
} {
    set broken $runs
    dict set broken $kind [case_figures $case]
    expect_error "$label is refused" {corner_table tt $broken}
}
foreach {label value} {"nan" nan "inf" inf "1.2.3" 1.2.3 "empty" ""} {
    set broken $runs
    dict set broken base budget_cs $value
    expect_error "budget_cs given as $label is refused" {corner_table tt $broken}
}
foreach kind $kinds {
    expect_error "runs without $kind are refused" {corner_table tt [dict remove $runs $kind]}
}

# Case names CORNER_KIND, grouped by corner whatever their order
set named {}
foreach corner {slow fast tt} {
    foreach kind $kinds {
        dict set named ${corner}_$kind [dict create corner $corner kind $kind]
    }
}
set corners [by_corner $named]
check "three corners" {[lsort [dict keys $corners]] eq {fast slow tt}}
set sorted 1
dict for {corner grouped} $corners {
    if {[lsort [dict keys $grouped]] ne [lsort $kinds]} {
        set sorted 0
    }
    dict for {kind figures} $grouped {
        if {[dict get $figures corner] ne $corner || [dict get $figures kind] ne $kind} {
            set sorted 0
        }
    }
}
check "every case under its own corner and kind (fast_fast_monitor among them)" {$sorted}

set interleaved {}
foreach kind [lreverse $kinds] {
    foreach corner {tt fast slow} {
        dict set interleaved ${corner}_$kind [dict get $named ${corner}_$kind]
    }
}
set regrouped [by_corner $interleaved]
set same 1
foreach corner {slow fast tt} {
    foreach kind $kinds {
        if {[dict get $regrouped $corner $kind] ne [dict get $corners $corner $kind]} {
            set same 0
        }
    }
}
check "the same cases in another order, the same grouping" {$same && [dict size $regrouped] == 3}

foreach bad {tt_fast tt-base slow_base2 tt_ideal vcs55_slow_base} {
    expect_error "case name $bad is refused" {by_corner [dict create $bad {}]}
}

if {$failures} {
    puts "$failures failed"
    exit 1
}
puts "all passed"
