# apf_core layout

source [file join [file dirname [info script]] cells.tcl]

proc draw_apf_core {} {
    global root spine_low local_track track_w track_pitch band_gap
    source [file join $root sizes apf.tcl]
    set spine_order {d0 VDD d3 VSS VB OUT VCG d1}
    set rails {VSS VDD}

    start
    open_cell apf_core
    clear_reach
    array unset local_track

    # Measure a capacitor unit
    # The drawn plate size is set on this line only, and every later step reads pole_unit.
    set pole_unit [list $c_w $c_l]
    set cap [cap_unit {*}$pole_unit]
    lassign [dict get $cap plate] bx1 - bx2 -
    set cap_dx [dict get $cap dx]
    set channel [channel_width $spine_order $rails]

    # List the tail devices and the matched groups
    # M4 and M5 are stacked in columns of their own and not interleaved, so that no IN line
    # runs beside an OUT line. Their ratio only sets the balance at OUT, where their mismatch
    # costs little, and IN has no spine in the channel.
    set tail [list \
        [list M4 [expr {$m4_count * $m4_nf}] $m4_w $m4_l VB IN VSS] \
        [list M5 $m5_nf $m5_w $m5_l VB OUT VSS]]
    set groups [list \
        [list n VSS [list \
            [list A M1 $m1_nf $m1_w $m1_l VCG d1 IN] \
            [list B M0 $m0_nf $m0_w $m0_l VCG d0 IN]]] \
        [list n VSS [list \
            [list A M7 $m7_nf $m7_w $m7_l d3 OUT VSS] \
            [list B M6 $m6_nf $m6_w $m6_l d3 d3 VSS]]] \
        [list p VDD [list \
            [list A M8 $m8_nf $m8_w $m8_l d1 d1 VDD] \
            [list B M9 [expr {$m9_count * $m9_nf}] $m9_w $m9_l d1 OUT VDD]]] \
        [list p VDD [list \
            [list A M2 $m2_nf $m2_w $m2_l d0 d0 VDD] \
            [list B M3 $m3_nf $m3_w $m3_l d0 d3 VDD]]]]

    # Size the floorplan
    # The transistors aim at a square of their estimated area, and the capacitor array takes
    # as many columns as that width holds, but never fewer than a square array.
    set sized [lmap entry $tail { list n {*}[lrange $entry 1 3] }]
    foreach spec $groups {
        lassign $spec kind rail letters
        foreach entry $letters { lappend sized [list $kind {*}[lrange $entry 2 4]] }
    }
    set area 0
    foreach entry $sized {
        lassign $entry kind count w l
        lassign [dict get [unit $kind $w $l] diff] x1 - x2 -
        set area [expr {$area + $count * ($x2 - $x1 + $::unit_gap) * ($w + $::band_overhead)}]
    }
    set square [expr {int(ceil(sqrt($c_count)))}]
    set columns [expr {int(floor((sqrt($area) + $channel + 1.0 + $::cap_gap) / $cap_dx))}]
    set columns [expr {min($c_count, max($square, $columns))}]
    set cap_width [expr {($columns - 1) * $cap_dx + $bx2 - $bx1}]
    set target [expr {max(sqrt($area), $cap_width - $channel - 1.0)}]

    # Arrange the matched groups
    # The input pair keeps one row however wide it grows, because IN has no spine and its sources
    # join the tail's drains on the one source track of that row.
    set arranged {}
    foreach spec $groups {
        lassign $spec kind rail letters
        set reach $target
        if {[lindex $letters 0 7] eq "IN"} { set reach 1e6 }
        lappend arranged [group $kind $rail $letters $reach]
    }
    set bands [pack $arranged $target]
    lassign [stack_shape n VSS $tail $target] - tail_width
    set widest [expr {max([widest $bands], $tail_width)}]
    set x0 1.0
    lay_spines $spine_order $rails [grid [expr {$x0 + $widest + 1.5}]]

    # Stack M4 and M5 at the foot, M4 under the input pair and M5 on the side of the channel
    set stacked [stack n VSS $tail [expr {$x0 + $widest}] 0.0 $target]

    # Take the OUT line up over the gate join and across to its spine
    set out_y [grid [expr {[dict get $stacked join] + $track_pitch}]]
    foreach drain [dict get $stacked drains] {
        lassign $drain net x - top
        if {$net ne "OUT"} { continue }
        riser $x $top $out_y
        to_spine OUT [expr {$x - 0.3}] $out_y $track_w
    }

    # Draw the bands from the bottom up
    set y [draw_bands $bands $x0 $widest [expr {$out_y + $track_w / 2.0 + $band_gap}]]
    puts "layout: [llength $bands] bands up to y = [format %.2f $y] um"

    # Join the IN lines to the source track of the input pair, and take the first down to the foot
    lassign $local_track(IN) in_y in_x1 in_x2
    set feet {}
    foreach drain [dict get $stacked drains] {
        lassign $drain net x bottom top
        if {$net ne "IN"} { continue }
        riser $x $top $in_y
        set in_x1 [expr {min($in_x1, $x - 0.3)}]
        set in_x2 [expr {max($in_x2, $x + 0.3)}]
        if {![dict size $feet]} {
            set foot [expr {$spine_low(VSS) - 0.3}]
            riser $x $bottom $foot 0
            dict set feet IN [list $x $foot $::spine_w]
        }
    }
    rect m2 $in_x1 [expr {$in_y - $track_w / 2.0}] $in_x2 [expr {$in_y + $track_w / 2.0}]

    # Place the capacitor array above the bands
    capacitors $cap $c_count $columns d1 VDD $x0 $y
    puts "layout: $c_count capacitor units of [join $pole_unit " x "] in $columns columns"

    # Draw the spines and label the ports
    draw_spines $spine_order
    return [label_ports {IN OUT VB VCG VDD VSS} $feet]
}

if {![info exists layout_library]} {
    run_cell apf_core { draw_apf_core; write_cell apf_core }
}
