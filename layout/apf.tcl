# apf layout

# Draw both cells again in this session
# Reading their two GDS files instead would merge the kit's generated cells by name, and two
# sessions can give one name to different cells.
set layout_library 1
source [file join [file dirname [info script]] apf_core.tcl]
source [file join [file dirname [info script]] ptat_bias.tcl]
unset layout_library

set cell_gap 2.0
set pin_h 1.0
set track_gap 0.6

proc cell_box {name} {
    load $name
    select top cell
    set found [lmap value [box values] { um $value }]
    select clear
    return $found
}

proc draw_apf {} {
    global cell_gap pin_h track_gap
    set core_ports [draw_apf_core]
    set bias_ports [draw_ptat_bias]
    lassign [cell_box apf_core] cx1 cy1 cx2 cy2
    lassign [cell_box ptat_bias] bx1 by1 bx2 by2

    start
    open_cell apf

    # Stack the joining tracks under both cells
    set tracks {}
    set y $pin_h
    foreach net {VSS VDD VB VCG} {
        set width [expr {$net in {VSS VDD} ? $::rail_spine_w : $::spine_w}]
        set y [expr {$y + $track_gap}]
        dict set tracks $net [list [grid [expr {$y + $width / 2.0}]] $width]
        set y [expr {$y + $width}]
    }
    set foot [grid [expr {$y + $track_gap + 0.2}]]

    # Place the filter core and the bias generator side by side on the tracks
    set core_x [grid [expr {-$cx1}]]
    set core_y [grid [expr {$foot - $cy1}]]
    set bias_x [grid [expr {$cx2 - $cx1 + $cell_gap - $bx1}]]
    set bias_y [grid [expr {$foot - $by1}]]
    getcell apf_core child 0 0 parent [i $core_x] [i $core_y]
    select clear
    getcell ptat_bias child 0 0 parent [i $bias_x] [i $bias_y]
    select clear

    # Take every port of both cells down on metal 3
    set feet {}
    foreach ports [list $core_ports $bias_ports] dx [list $core_x $bias_x] dy [list $core_y $bias_y] cell {core bias} {
        dict for {net place} $ports {
            lassign $place x y width
            set x [expr {$x + $dx}]
            set top [expr {$y + $dy + 0.5}]
            if {$net in {IN OUT} || ($cell eq "core" && $net in {VDD VSS})} {
                set bottom 0.0
            } else {
                lassign [dict get $tracks $net] track_y track_w
                set bottom [expr {$track_y - $track_w / 2.0}]
            }
            rect m3 [expr {$x - $width / 2.0}] $bottom [expr {$x + $width / 2.0}] $top
            dict lappend feet $net [list $x $width]
        }
    }

    # Join the two cells on VB, VCG, VDD and VSS in metal 2
    dict for {net track} $tracks {
        lassign $track track_y track_w
        set left [tcl::mathfunc::min {*}[lmap foot [dict get $feet $net] { expr {[lindex $foot 0] - [lindex $foot 1] / 2.0} }]]
        set right [tcl::mathfunc::max {*}[lmap foot [dict get $feet $net] { expr {[lindex $foot 0] + [lindex $foot 1] / 2.0} }]]
        rect m2 $left [expr {$track_y - $track_w / 2.0}] $right [expr {$track_y + $track_w / 2.0}]
        foreach foot [dict get $feet $net] {
            lassign $foot x width
            via 2 $x $track_y [expr {$width - 0.2}] [expr {$track_w - 0.2}]
        }
    }

    # Label the pins at the foot of the block, with the direction and use that the LEF gives them
    set index 1
    foreach {net class use} {IN input signal OUT output signal VDD inout power VSS inout ground} {
        lassign [lindex [dict get $feet $net] 0] x width
        box values [i [expr {$x - $width / 2.0}]] 0 [i [expr {$x + $width / 2.0}]] [i 0.5]
        label $net c m3
        port make $index
        port class $class
        port use $use
        incr index
    }
    puts "layout: apf_core at ([format %.2f $core_x], [format %.2f $core_y]), ptat_bias at\
        ([format %.2f $bias_x], [format %.2f $bias_y]) um"
}

run_cell apf { draw_apf; write_cell apf; write_lef apf }
