# Datasheet plots from recorded runs, drawn as SVG and converted with rsvg-convert
# usage: tclsh scripts/plots.tcl OUTDIR DNL_CODES TRIM_TT TRIM_SLOW TRIM_FAST PULSE_WAVEFORM

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

proc read_rows {path columns {header 0}} {
    if {![file readable $path]} { fail "cannot read $path" }
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    if {$header} { set lines [lrange $lines 1 end] }
    set rows {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        if {[llength $fields] != $columns} { fail "$path: expected $columns columns in '$line'" }
        foreach field $fields {
            if {![string is double -strict $field]} { fail "$path: not a number in '$line'" }
        }
        lappend rows $fields
    }
    if {![llength $rows]} { fail "$path: no data" }
    return $rows
}

# round axis limits to 1, 2 or 5 times a power of ten
proc nice_step {span} {
    set raw [expr {$span / 5.0}]
    set power [expr {10 ** floor(log10($raw))}]
    foreach factor {1 2 5 10} {
        if {$factor * $power >= $raw} { return [expr {$factor * $power}] }
    }
}

proc axis_range {values} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$high == $low} { set high [expr {$low + 1.0}] }
    set step [nice_step [expr {$high - $low}]]
    return [list [expr {floor($low / $step) * $step}] [expr {ceil($high / $step) * $step}] $step]
}

# One panel. series is a list of {label colour xs ys}, and xlimits, if given, is {min max step}
proc panel {x0 y0 width height xlabel ylabel series {xlimits {}}} {
    set xs {}
    set ys {}
    foreach item $series {
        lappend xs {*}[lindex $item 2]
        lappend ys {*}[lindex $item 3]
    }
    lassign [axis_range $xs] xmin xmax xstep
    if {[llength $xlimits]} { lassign $xlimits xmin xmax xstep }
    lassign [axis_range $ys] ymin ymax ystep
    set sx [expr {$width / ($xmax - $xmin)}]
    set sy [expr {$height / ($ymax - $ymin)}]
    set svg "<rect x='$x0' y='$y0' width='$width' height='$height' fill='none' stroke='black'/>\n"

    # grid and tick labels
    for {set x $xmin} {$x <= $xmax + $xstep / 2} {set x [expr {$x + $xstep}]} {
        set px [expr {$x0 + ($x - $xmin) * $sx}]
        append svg "<line x1='$px' y1='$y0' x2='$px' y2='[expr {$y0 + $height}]' stroke='#ddd'/>\n"
        append svg "<text x='$px' y='[expr {$y0 + $height + 16}]' text-anchor='middle'>[format %g $x]</text>\n"
    }
    for {set y $ymin} {$y <= $ymax + $ystep / 2} {set y [expr {$y + $ystep}]} {
        set py [expr {$y0 + $height - ($y - $ymin) * $sy}]
        append svg "<line x1='$x0' y1='$py' x2='[expr {$x0 + $width}]' y2='$py' stroke='#ddd'/>\n"
        append svg "<text x='[expr {$x0 - 6}]' y='[expr {$py + 4}]' text-anchor='end'>[format %g $y]</text>\n"
    }
    append svg "<text x='[expr {$x0 + $width / 2}]' y='[expr {$y0 + $height + 34}]' text-anchor='middle'>$xlabel</text>\n"
    append svg "<text transform='translate([expr {$x0 - 48}],[expr {$y0 + $height / 2}]) rotate(-90)' text-anchor='middle'>$ylabel</text>\n"

    # curves and legend
    set legend 0
    foreach item $series {
        lassign $item label colour curve_xs curve_ys
        set points {}
        foreach x $curve_xs y $curve_ys {
            lappend points [format "%.1f,%.1f" [expr {$x0 + ($x - $xmin) * $sx}] [expr {$y0 + $height - ($y - $ymin) * $sy}]]
        }
        append svg "<polyline points='[join $points]' fill='none' stroke='$colour' stroke-width='1.5'/>\n"
        if {$label ne ""} {
            set ly [expr {$y0 + 16 + 16 * $legend}]
            append svg "<line x1='[expr {$x0 + 10}]' y1='[expr {$ly - 4}]' x2='[expr {$x0 + 30}]' y2='[expr {$ly - 4}]' stroke='$colour' stroke-width='2'/>\n"
            append svg "<text x='[expr {$x0 + 36}]' y='$ly'>$label</text>\n"
            incr legend
        }
    }
    return $svg
}

proc write_png {path width height title body} {
    set svg_path [file rootname $path].svg
    set file [open $svg_path w]
    puts $file "<svg xmlns='http://www.w3.org/2000/svg' width='$width' height='$height' font-family='sans-serif' font-size='12'>"
    puts $file "<rect width='100%' height='100%' fill='white'/>"
    puts $file "<text x='[expr {$width / 2}]' y='20' text-anchor='middle' font-size='14'>$title</text>"
    puts $file $body
    puts $file "</svg>"
    close $file
    exec rsvg-convert -b white $svg_path -o $path
    file delete $svg_path
}

if {[llength $argv] != 6} {
    fail "usage: plots.tcl OUTDIR DNL_CODES TRIM_TT TRIM_SLOW TRIM_FAST PULSE_WAVEFORM"
}
lassign $argv out dnl_codes trim_tt trim_slow trim_fast waveform
file mkdir $out
set here [file dirname [file normalize [info script]]]

# DNL and INL against code, from the linearity script's own table
set table [file join $out linearity_table.txt]
exec tclsh [file join $here .. bench post linearity.tcl] $dnl_codes $table
set codes {}
set dnl {}
set inl {}
foreach row [read_rows $table 3] {
    lassign $row code code_dnl code_inl
    lappend codes $code
    lappend dnl $code_dnl
    lappend inl $code_inl
}
file delete $table
write_png [file join $out dnl.png] 640 360 "DNL and INL, 2 V sink, typical" \
    [panel 80 40 520 260 "code" "LSB" [list [list DNL "#1f5fbf" $codes $dnl] [list INL "#d0602a" $codes $inl]] {0 64 8}]

# full scale against trim code at three corners
set series {}
foreach {label path colour} [list tt $trim_tt "#1f5fbf" slow $trim_slow "#2a9d4a" fast $trim_fast "#d0602a"] {
    set trims {}
    set currents {}
    foreach row [read_rows $path 2] {
        lappend trims [lindex $row 0]
        lappend currents [lindex $row 1]
    }
    if {[llength $trims] != 32} { fail "$path: expected 32 trim codes, found [llength $trims]" }
    lappend series [list $label $colour $trims $currents]
}
lappend series [list "700 uA" "#888" {0 31} {700 700}]
write_png [file join $out trim.png] 640 360 "Full scale against TRIM, 2 V sink, 27 C" \
    [panel 80 40 520 260 "TRIM" "full scale (uA)" $series {0 32 4}]

# real-time pulse: C_DL voltage and electrode current, thinned to about 2000 points
set rows [read_rows $waveform 9 1]
set stride [expr {max(1, [llength $rows] / 2000)}]
set times {}
set vdl {}
set current {}
for {set index 0} {$index < [llength $rows]} {incr index $stride} {
    lassign [lindex $rows $index] time v_dl i_el
    lappend times [expr {$time * 1e6}]
    lappend vdl [expr {$v_dl * 1e3}]
    lappend current [expr {$i_el * 1e6}]
}

# the residual: C_DL around the end of the last anodic phase, every point
set anodic_end {}
foreach row $rows {
    if {[lindex $row 4] > 0.9} { set anodic_end [lindex $row 0] }
}
if {$anodic_end eq ""} { fail "$waveform: no anodic phase" }
set zoom_times {}
set zoom_vdl {}
foreach row $rows {
    lassign $row time v_dl
    if {$time > $anodic_end - 30e-6 && $time < $anodic_end + 60e-6} {
        lappend zoom_times [expr {$time * 1e6}]
        lappend zoom_vdl [expr {$v_dl * 1e3}]
    }
}
write_png [file join $out pulse.png] 640 760 "Two real-time pulses at full scale, typical" \
    "[panel 80 40 520 190 "time (us)" "C_DL (mV)" [list [list "" "#1f5fbf" $times $vdl]]]\
[panel 80 290 520 190 "time (us)" "electrode current (uA)" [list [list "" "#d0602a" $times $current]]]\
[panel 80 540 520 170 "time (us), end of the second anodic phase and the short" "C_DL (mV)" [list [list "" "#1f5fbf" $zoom_times $zoom_vdl]]]"
