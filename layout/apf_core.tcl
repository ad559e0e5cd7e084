# apf_core layout

source [file join [file dirname [info script]] cells.tcl]

proc draw_apf_core {} {
    global root spine_x spine_width
    source [file join $root sizes apf.tcl]
    set spine_order {d0 VDD d3 VSS IN VB OUT VCG d1}
    set rails {VSS VDD}

    start
    open_cell apf_core
    clear_reach

    # Measure a capacitor unit
    # The drawn plate size is set on this line only, and every later step reads pole_unit.
    set pole_unit [list $c_w $c_l]
    set cap [cap_unit {*}$pole_unit]
    lassign [dict get $cap plate] bx1 - bx2 -
    set cap_dx [dict get $cap dx]
    set channel [channel_width $spine_order $rails]

    # List the matched groups
    set groups [list \
        [list n VSS [list \
            [list A M4 [expr {$m4_count * $m4_nf}] $m4_w $m4_l VB IN VSS] \
            [list B M5 $m5_nf $m5_w $m5_l VB OUT VSS]]] \
        [list n VSS [list \
            [list A M0 $m0_nf $m0_w $m0_l VCG d0 IN] \
            [list B M1 $m1_nf $m1_w $m1_l VCG d1 IN]]] \
        [list n VSS [list \
            [list A M6 $m6_nf $m6_w $m6_l d3 d3 VSS] \
            [list B M7 $m7_nf $m7_w $m7_l d3 OUT VSS]]] \
        [list p VDD [list \
            [list A M8 $m8_nf $m8_w $m8_l d1 d1 VDD] \
            [list B M9 [expr {$m9_count * $m9_nf}] $m9_w $m9_l d1 OUT VDD]]] \
        [list p VDD [list \
            [list A M2 $m2_nf $m2_w $m2_l d0 d0 VDD] \
            [list B M3 $m3_nf $m3_w $m3_l d0 d3 VDD]]]]

    # Size the floorplan
    # The transistors aim at a square of their estimated area, and the capacitor array takes
    # as many columns as that width holds, but never fewer than a square array.
    set area 0
    foreach spec $groups {
        lassign $spec kind rail letters
        foreach entry $letters {
            lassign $entry - - count w l
            lassign [dict get [unit $kind $w $l] diff] x1 - x2 -
            set area [expr {$area + $count * ($x2 - $x1 + $::unit_gap) * ($w + $::band_overhead)}]
        }
    }
    set square [expr {int(ceil(sqrt($c_count)))}]
    set columns [expr {int(floor((sqrt($area) + $channel + 1.0 + $::cap_gap) / $cap_dx))}]
    set columns [expr {min($c_count, max($square, $columns))}]
    set cap_width [expr {($columns - 1) * $cap_dx + $bx2 - $bx1}]
    set target [expr {max(sqrt($area), $cap_width - $channel - 1.0)}]

    # Arrange the matched groups
    set arranged {}
    foreach spec $groups {
        lassign $spec kind rail letters
        lappend arranged [group $kind $rail $letters $target]
    }
    set bands [pack $arranged $target]
    set widest [widest $bands]
    set x0 1.0
    lay_spines $spine_order $rails [grid [expr {$x0 + $widest + 1.5}]]

    # Draw the bands from the bottom up
    set y [draw_bands $bands $x0 $widest 0.0]
    puts "layout: [llength $bands] bands up to y = [format %.2f $y] um"

    # Place the capacitor array above the bands
    capacitors $cap $c_count $columns d1 VDD $x0 $y
    puts "layout: $c_count capacitor units of [join $pole_unit " x "] in $columns columns"

    # Draw the spines and label the ports
    draw_spines $spine_order
    return [label_ports {IN OUT VB VCG VDD VSS}]
}

if {![info exists layout_library]} {
    run_cell apf_core { draw_apf_core; write_cell apf_core }
}
