# Sink array layout in Magic: common-centroid units under their cascodes, bit logic below

crashbackups stop
drc off
units internal
snap internal

set netlist [expr {[info exists env(NETLIST)] ? $env(NETLIST) : "build/netlist/sink_array.spice"}]
set output [expr {[info exists env(OUTPUT)] ? $env(OUTPUT) : "sink_array"}]

# Placement plan, top row first. Digits are the bit of a unit, M the master,
# R the cascode-bias replica and D a dummy. Every bit but bit 0 has its
# centroid at the centre of the array, and the bits share their spread about
# it. Bit 0 is a single unit next to the centre, with the replica opposite.
# A dummy ends every row. The channels keep rows about 16 um apart, beyond the
# reach of etch and stress effects, so no dummy rows are drawn above or below.
set plan {
    D 5 3 4 2 4 5 5 3 5 5 4 5 D
    D 5 5 D 5 5 4 5 4 3 4 2 5 D
    D 4 4 5 5 5 M M R 5 1 3 D D
    D D 3 1 5 0 M M 5 5 5 4 4 D
    D 5 2 4 3 4 5 4 5 5 D 5 5 D
    D 5 4 5 5 3 5 5 4 2 4 3 5 D
}

# Geometry in um, on the 5 nm grid
array set rule {
    contact 0.17  gap 0.10  diff_end 0.06  slot 1.2  well_gap 2.6
    tap_height 0.41  tap_gap 0.45  tap_space 0.37  endcap 0.13  pad_low 0.30
    pitch 0.60  track 0.30  channel 0.45  row_gap 0.3
    spine 0.60  spine_space 0.60  band_gap 1.5
}

# Track and spine widths that differ from the rule. The VSS line carries the
# whole array current to both sides, so that a unit's source sits within a
# fraction of a millivolt of the master's.
array set track_width {VSS 2.0 SINK 0.6}
array set spine_width {VSS 4.0 SINK 2.0}

# Channel slots: a net keeps its height in every row of one kind
set array_gates {IREF ICASC CG[0] CG[1] CG[2] CG[3] CG[4] CG[5] VSS}
set array_drains {VSS UM0 UM1 UM2 UM3 UM4 UM5 UMM UMR SINK IREF ICASC}

# Spine bands, from the array outward
set left_band {VSS IREF ICASC CG[5] CG[4] CG[3] CG[2] CG[1] CG[0] EN ENB VDD BN[0] BN[1] BN[2] BN[3] BN[4] BN[5]}
set right_band {VSS SINK UMM UM5 UM4 UM3 UM2 UM1 UM0}
set ports {VDD VSS EN B[5] B[4] B[3] B[2] B[1] B[0] IREF ICASC SINK}

proc unit {um} { return [expr {int(round($um * 200.0))}] }
proc snap {um} { return [expr {round($um * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [unit $x1] [unit $y1] [unit $x2] [unit $y2]
    paint $layer
}

# Contacts go down after every metal, so that nothing paints over them
set contacts {}
proc contact {layer x1 y1 x2 y2} {
    lappend ::contacts [list $layer $x1 $y1 $x2 $y2]
}

# Device sizes and nets from the schematic's netlist
proc read_netlist {path} {
    set file [open $path]
    set text [string map {"\n+" " "} [read $file]]
    close $file
    set devices {}
    foreach line [split $text \n] {
        if {![regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line - name d g s b model values]} continue
        if {![regexp {\mW=(\S+)} $values - w] || ![regexp {\mL=(\S+)} $values - l]} {
            error "$name has no W or L in $path"
        }
        dict set devices $name [dict create nets [list $d $g $s $b] model $model w $w l $l]
    }
    return $devices
}

proc device {name key} {
    if {![dict exists $::devices $name]} { error "the netlist has no $name" }
    return [dict get $::devices $name $key]
}

proc kind {name} {
    switch -glob [device $name model] {
        *nfet_g5v0d10v5 { return nhv }
        *nfet_01v8 { return nlv }
        *pfet_01v8 { return plv }
    }
    error "no layout for the model of $name"
}

# A transistor of a row. Fingers alternate source and drain, with a source at
# each end. nets (drain gate source body) defaults to the netlist's.
proc transistor {name {fingers 1} {nets {}}} {
    if {$nets eq ""} { set nets [device $name nets] }
    lassign $nets d g s b
    set w [expr {[device $name w] / $fingers}]
    set w [expr {round($w * 200.0) / 200.0}]
    return [dict create kind [kind $name] w $w l [device $name l] fingers $fingers d $d g $g s $s b $b]
}

# Cascodes are drawn in two fingers, which keeps the cell near square. Every
# finger is a device of the extracted netlist, and more of them slow the
# linearity bench down.
set cascode_fingers 2

array set layers {
    nhv {diff mvndiff contact mvndc tap mvpsd tap_contact mvpsc well {}}
    nlv {diff ndiff contact ndc tap psd tap_contact psc well {}}
    plv {diff pdiff contact pdc tap nsd tap_contact nsc well nwell}
}

proc diff_length {device} {
    global rule
    return [expr {2 * $rule(diff_end) + ([dict get $device fingers] + 1) * $rule(contact)
                  + [dict get $device fingers] * ([dict get $device l] + 2 * $rule(gap))}]
}

# Width of a group of transistors; a change of kind or body net leaves room for wells
proc group_width {group {last {}}} {
    global rule
    set x 0
    foreach device $group {
        set here [list [dict get $device kind] [dict get $device b]]
        if {$last ne "" && $here ne $last} { set x [expr {$x + $rule(well_gap)}] }
        set last $here
        set x [expr {$x + $rule(slot) + [diff_length $device]}]
    }
    return $x
}

# Heights of the slots of a channel, from its bottom
proc slot_heights {slots} {
    global rule track_width
    set y $rule(channel)
    set heights {}
    foreach net $slots {
        set width [expr {[info exists track_width($net)] ? $track_width($net) : $rule(track)}]
        dict set heights $net [list [expr {$y + $width / 2.0}] $width]
        set y [expr {$y + $width + $rule(pitch) - $rule(track)}]
    }
    return [list $heights [expr {$y - ($rule(pitch) - $rule(track)) + $rule(channel)}]]
}

# Draws a row of groups from (x0, y0) and returns its top. A group starts every
# pitch um, or right after the last one when pitch is 0. Every terminal gets a
# stub to its net's track: drains, sources and bodies below, gates above.
proc draw_row {x0 y0 groups pitch gate_slots drain_slots} {
    global rule layers tracks
    lassign [slot_heights $drain_slots] drains drain_height
    lassign [slot_heights $gate_slots] gates gate_height
    set tap_bottom [expr {$y0 + $drain_height}]
    set diff_bottom [expr {$tap_bottom + $rule(tap_height) + $rule(tap_gap)}]
    set tallest 0
    foreach group $groups {
        foreach device $group { set tallest [expr {max($tallest, [dict get $device w])}] }
    }
    set gate_bottom [expr {$diff_bottom + $tallest + $rule(pad_low) + $rule(contact) + 0.2}]
    set c $rule(contact)
    set terminals {}
    set wells {}
    set x $x0
    set last ""
    set previous $diff_bottom
    foreach group $groups {
        # a group narrower than the pitch gets a wider first slot
        set slot [expr {$rule(slot) + ($pitch > 0 ? $pitch - [group_width $group $last] : 0)}]
        foreach device $group {
            dict with device {}
            array set layer $layers($kind)
            set here [list $kind $b]
            if {$last ne "" && $here ne $last} {
                set x [expr {$x + $rule(well_gap)}]
                set previous $diff_bottom
            }
            set last $here
            set left $x
            set x [expr {$x + $slot}]
            set right [expr {$x + [diff_length $device]}]
            set top [expr {$diff_bottom + $w}]

            # body tap under the transistor and up its slot, so that no
            # diffusion lies more than 15 um from a tap
            set tap_top [expr {$tap_bottom + $rule(tap_height)}]
            set middle [snap [expr {$left + $slot / 2.0}]]
            set reach [expr {$slot / 2.0 - $rule(tap_space)}]
            set high [expr {max($previous, $top)}]
            set previous $top
            rect $layer(tap) $left $tap_bottom $right $tap_top
            rect $layer(tap) [expr {$middle - $reach}] $tap_top [expr {$middle + $reach}] $high
            set low [expr {$tap_bottom + ($rule(tap_height) - $c) / 2.0}]
            set c2 [expr {$high - 0.12}]
            contact $layer(tap_contact) [expr {$middle - $c / 2}] $low [expr {$middle + $c / 2}] $c2
            rect li [expr {$middle - $c / 2}] [expr {$low - 0.08}] [expr {$middle + $c / 2}] [expr {$c2 + 0.08}]
            contact mcon [expr {$middle - $c / 2}] $low [expr {$middle + $c / 2}] $c2
            rect m1 [expr {$middle - 0.13}] [expr {$low - 0.06}] [expr {$middle + 0.13}] [expr {$c2 + 0.06}]
            lappend terminals [list $b drain $middle [expr {$low + $c + 0.06}]]
            if {$layer(well) ne ""} { lappend wells [list $b $left $right $high] }

            # diffusion, then contact columns and gates from left to right
            rect $layer(diff) $x $diff_bottom $right $top
            set column [expr {$x + $rule(diff_end)}]
            set c1 [expr {$diff_bottom + 0.06}]
            set c2 [expr {$top - 0.06}]
            set pad [expr {$top + $rule(pad_low)}]
            for {set finger 0} {$finger <= $fingers} {incr finger} {
                set net [expr {$finger % 2 ? $d : $s}]
                set centre [expr {$column + $c / 2.0}]
                contact $layer(contact) $column $c1 [expr {$column + $c}] $c2
                rect li $column [expr {$c1 - 0.08}] [expr {$column + $c}] [expr {$c2 + 0.08}]
                contact mcon $column $c1 [expr {$column + $c}] $c2
                rect m1 [expr {$centre - 0.13}] $diff_bottom [expr {$centre + 0.13}] $top
                lappend terminals [list $net drain $centre $top]
                if {$finger == $fingers} break

                set g1 [expr {$column + $c + $rule(gap)}]
                set g2 [expr {$g1 + $l}]
                set centre [snap [expr {($g1 + $g2) / 2.0}]]
                set half [expr {max($l / 2.0, 0.165)}]
                rect poly $g1 [expr {$diff_bottom - $rule(endcap)}] $g2 [expr {$pad + $c + 0.08}]
                rect poly [expr {$centre - $half}] [expr {$pad - 0.08}] [expr {$centre + $half}] [expr {$pad + $c + 0.08}]
                contact pc [expr {$centre - $c / 2}] $pad [expr {$centre + $c / 2}] [expr {$pad + $c}]
                rect li [expr {$centre - $c / 2}] [expr {$pad - 0.08}] [expr {$centre + $c / 2}] [expr {$pad + $c + 0.08}]
                contact mcon [expr {$centre - $c / 2}] $pad [expr {$centre + $c / 2}] [expr {$pad + $c}]
                rect m1 [expr {$centre - 0.13}] [expr {$pad - 0.06}] [expr {$centre + 0.13}] [expr {$pad + $c + 0.06}]
                lappend terminals [list $g gate $centre [expr {$pad - 0.06}]]
                set column [expr {$g2 + $rule(gap)}]
            }
            set x $right
            set slot $rule(slot)
        }
    }

    # one well for each run of PMOS on the same body net
    set run {}
    foreach well [concat $wells [list {}]] {
        if {$run ne "" && ($well eq "" || [lindex $well 0] ne [lindex $run 0])} {
            lassign $run - left right top
            rect nwell [expr {$left - 0.4}] [expr {$tap_bottom - 0.4}] [expr {$right + 0.4}] [expr {$top + 0.4}]
            set run {}
        }
        if {$well eq ""} break
        if {$run eq ""} {
            set run $well
        } else {
            lset run 2 [lindex $well 2]
            lset run 3 [expr {max([lindex $run 3], [lindex $well 3])}]
        }
    }

    # stubs in metal 1, a via onto the track
    foreach terminal $terminals {
        lassign $terminal net side x y
        if {$side eq "drain"} {
            if {![dict exists $drains $net]} { error "$net has no slot in the drain channel" }
            lassign [dict get $drains $net] ty width
            set ty [expr {$y0 + $ty}]
            rect m1 [expr {$x - 0.13}] [expr {$ty - 0.16}] [expr {$x + 0.13}] $y
        } else {
            if {![dict exists $gates $net]} { error "$net has no slot in the gate channel" }
            lassign [dict get $gates $net] ty width
            set ty [expr {$gate_bottom + $ty}]
            rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$ty + 0.16}]
        }
        contact via1 [expr {$x - 0.13}] [expr {$ty - 0.13}] [expr {$x + 0.13}] [expr {$ty + 0.13}]
        set key [list $net $ty $width]
        if {[dict exists $tracks $key]} {
            lassign [dict get $tracks $key] x1 x2
            dict set tracks $key [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
        } else {
            dict set tracks $key [list $x $x]
        }
    }
    return [expr {$gate_bottom + $gate_height}]
}

# Array cells: a unit and its cascode, side by side
proc cell {symbol} {
    if {[string is digit $symbol]} {
        set um UM$symbol
        set cg CG\[$symbol\]
        return [list \
            [transistor MU\[0\] 1 [list $um IREF VSS VSS]] \
            [transistor MC\[0\] $::cascode_fingers [list SINK $cg $um VSS]]]
    }
    switch $symbol {
        M { return [list \
                [transistor MM\[0\] 1 [list UMM IREF VSS VSS]] \
                [transistor MMC\[0\] $::cascode_fingers [list IREF ICASC UMM VSS]]] }
        R { return [list [transistor MRS] [transistor MRC $::cascode_fingers]] }
        D { return [list \
                [transistor MDU\[0\] 1 {VSS VSS VSS VSS}] \
                [transistor MDC\[0\] $::cascode_fingers {VSS VSS VSS VSS}]] }
    }
    error "unknown plan symbol $symbol"
}

if {[catch {
    load $output -silent
    set devices [read_netlist $netlist]
    set tracks {}
    set rows [lreverse [split [string trim $plan] \n]]

    # one pitch for every cell, so that the columns line up whatever the sizes
    set cell_pitch 0
    foreach symbol [lsort -unique [concat {*}$rows]] {
        set cell_pitch [expr {max($cell_pitch, [group_width [cell $symbol]])}]
    }
    set cell_pitch [expr {ceil($cell_pitch / 0.01) * 0.01}]

    # logic row: the enable inverter and clamps, the NAND of each bit with EN
    # and the cascode-gate drivers, grouped by well
    set x0 [expr {[llength $left_band] * ($rule(spine) + $rule(spine_space)) + 4.0 + $rule(band_gap)}]
    set bits {0 1 2 3 4 5}
    set logic [concat \
        [list [transistor MENP]] \
        [lmap n $bits { transistor MNAP\[$n\] }] [lmap n $bits { transistor MNEP\[$n\] }] \
        [list [transistor MENN] [transistor MPD\[1\]] [transistor MPD\[0\]]] \
        [lmap n $bits { transistor MNAN\[$n\] }] [lmap n $bits { transistor MNEN\[$n\] }] \
        [lmap n $bits { transistor MDN\[$n\] }] [lmap n $bits { transistor MDP\[$n\] }]]
    set gate_slots [concat {EN ENB} [lmap n $bits { string cat B\[$n\] }] [lmap n $bits { string cat BN\[$n\] }]]
    set drain_slots [concat {VSS VDD ICASC ENB IREF} [lmap n $bits { string cat BX\[$n\] }] \
        [lmap n $bits { string cat BN\[$n\] }] [lmap n $bits { string cat CG\[$n\] }]]
    set y [draw_row $x0 0.0 [lmap device $logic { list $device }] 0 $gate_slots $drain_slots]

    # the array above them, with a count and centroid of each kind of cell
    set y [expr {$y + 2.0}]
    set array_bottom $y
    foreach line $rows {
        set y [expr {[draw_row $x0 $y [lmap symbol $line { cell $symbol }] $cell_pitch $array_gates $array_drains] + $rule(row_gap)}]
    }
    set array_right [expr {$x0 + [llength [lindex $rows 0]] * $cell_pitch}]
    set columns [llength [lindex $rows 0]]
    foreach symbol {5 4 3 2 1 0 M R D} {
        set count 0
        set sx 0.0
        set sy 0.0
        for {set r 0} {$r < [llength $rows]} {incr r} {
            for {set k 0} {$k < $columns} {incr k} {
                if {[lindex $rows $r $k] eq $symbol} {
                    incr count
                    set sx [expr {$sx + $k - ($columns - 1) / 2.0}]
                    set sy [expr {$sy + $r - ([llength $rows] - 1) / 2.0}]
                }
            }
        }
        if {$count} {
            puts [format "cell %s: %d, centroid (%.2f, %.2f) pitches from the centre" $symbol $count [expr {$sx / $count}] [expr {$sy / $count}]]
        }
    }

    # spines: a net joins its tracks on metal 3 in its band, and the right
    # band serves the array alone
    set spines {}
    foreach {band nets start direction low} [list \
            left $left_band [expr {$x0 - $rule(band_gap)}] -1 0 \
            right $right_band [expr {$array_right + $rule(band_gap)}] 1 $array_bottom] {
        set x $start
        foreach net $nets {
            set ys {}
            foreach key [dict keys $tracks] {
                if {[lindex $key 0] eq $net && [lindex $key 1] >= $low} { lappend ys [lindex $key 1] }
            }
            if {[llength $ys] < 2 && [lsearch -exact $ports $net] < 0} continue
            if {![llength $ys]} { error "$net has no track" }
            set width [expr {[info exists spine_width($net)] ? $spine_width($net) : $rule(spine)}]
            set x1 [expr {$direction > 0 ? $x : $x - $width}]
            set x2 [expr {$x1 + $width}]
            set bottom [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
            set top [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
            rect m3 $x1 $bottom $x2 $top
            dict lappend spines $net [list $x1 $x2 $bottom $top]
            set x [expr {$x + $direction * ($width + $rule(spine_space))}]
        }
    }

    # tracks reach out to their spines, with vias across each spine's width
    dict for {key reach} $tracks {
        lassign $key net ty width
        if {![dict exists $spines $net] && [llength [lsearch -all -index 0 [dict keys $tracks] $net]] > 1} {
            error "$net has tracks in several rows but no spine"
        }
        lassign $reach x1 x2
        set x1 [expr {$x1 - 0.2}]
        set x2 [expr {$x2 + 0.2}]
        if {[dict exists $spines $net]} {
            foreach spine [dict get $spines $net] {
                lassign $spine s1 s2 bottom top
                if {$ty < $bottom || $ty > $top} continue
                set x1 [expr {min($x1, $s1)}]
                set x2 [expr {max($x2, $s2)}]
                set count [expr {max(1, int(($s2 - $s1 - 0.1) / 0.5))}]
                set step [expr {($s2 - $s1) / $count}]
                for {set i 0} {$i < $count} {incr i} {
                    set centre [expr {round(($s1 + ($i + 0.5) * $step) * 200) / 200.0}]
                    contact via2 [expr {$centre - 0.14}] [expr {$ty - 0.14}] [expr {$centre + 0.14}] [expr {$ty + 0.14}]
                }
            }
        }
        rect m2 $x1 [expr {$ty - $width / 2.0}] $x2 [expr {$ty + $width / 2.0}]
    }

    foreach item $contacts { rect {*}$item }

    # port labels on metal: on the spine's top end, or a single track's left end
    foreach port $ports {
        if {[dict exists $spines $port]} {
            lassign [lindex [dict get $spines $port] 0] x1 x2 bottom top
            box values [unit $x1] [unit [expr {max($bottom, $top - 0.5)}]] [unit $x2] [unit $top]
            label $port c m3
            continue
        }
        set found 0
        dict for {key reach} $tracks {
            lassign $key net ty width
            if {$net ne $port} continue
            set x [expr {[lindex $reach 0] - 0.2}]
            box values [unit $x] [unit [expr {$ty - $width / 2.0}]] [unit [expr {$x + 0.3}]] [unit [expr {$ty + $width / 2.0}]]
            label $port c m2
            set found 1
            break
        }
        if {!$found} { error "port $port has no metal" }
    }

    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "size %.2f x %.2f um" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
    # Magic leaves out a cut that finds no room, so any complaint stops the build
    gds write $output.gds
    if {[feedback count]} {
        feedback find 1
        error "[feedback count] problems in the GDS output, the first at [lmap value [box values] { expr {$value * 0.005} }] um"
    }
} problem]} {
    puts "ERROR: $problem"
    puts $errorInfo
    exit 1
}
quit -noprompt
