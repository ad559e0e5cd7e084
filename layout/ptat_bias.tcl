# ptat_bias layout

source [file join [file dirname [info script]] cells.tcl]

# Draw a contact row along each side of the guard ring, held back from the ends
proc ring_contacts {layer sides inset end} {
    foreach side $sides {
        lassign $side direction sx1 sy1 sx2 sy2
        if {$direction eq "h"} {
            set middle [expr {($sy1 + $sy2) / 2.0}]
            rect $layer [expr {$sx1 + $inset}] [expr {$middle - 0.085}] [expr {$sx2 - $inset}] [expr {$middle + 0.085}]
        } else {
            set middle [expr {($sx1 + $sx2) / 2.0}]
            rect $layer [expr {$middle - 0.085}] [expr {$sy1 + $::ring_w + $end}] [expr {$middle + 0.085}] [expr {$sy2 - $::ring_w - $end}]
        }
    }
}

# Draw the substrate guard ring of the PTAT core
# The ring is a closed loop of p+ tap with licon along its whole length, covered by li1 and
# metal 1 with mcon stitching. The contact strips stop short of the corners, where strips of
# two sides would overlap. The ring is tied to VSS where the VSS spine crosses it.
proc guard_ring {x1 y1 x2 y2} {
    global spine_x
    set w $::ring_w
    set sides [list \
        [list h $x1 $y1 $x2 [expr {$y1 + $w}]] \
        [list h $x1 [expr {$y2 - $w}] $x2 $y2] \
        [list v $x1 $y1 [expr {$x1 + $w}] $y2] \
        [list v [expr {$x2 - $w}] $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side - sx1 sy1 sx2 sy2
        rect mvpsd $sx1 $sy1 $sx2 $sy2
    }
    ring_contacts mvpsc $sides 0.12 0.3
    foreach side $sides {
        lassign $side - sx1 sy1 sx2 sy2
        rect li $sx1 $sy1 $sx2 $sy2
    }
    ring_contacts mcon $sides 0.2 0.38
    foreach side $sides {
        lassign $side - sx1 sy1 sx2 sy2
        rect m1 $sx1 $sy1 $sx2 $sy2
    }
    foreach y [list [expr {$y1 + $w / 2.0}] [expr {$y2 - $w / 2.0}]] {
        set x [grid [expr {$spine_x(VSS) - 1.2}]]
        via 1 $x $y
        to_spine VSS [expr {$x - 0.3}] $y 0.5
    }
    puts "layout: guard ring of p+ tap [format %.2f $w] um wide around\
        [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um"
}

# List the parts of R1 that have segments, as {material w l count}
# Sizes written before R1 had an n-diffusion part hold no r1n keys, and R1 is then res_xhigh_po alone.
proc r1_parts {sizes} {
    if {![dict exists $sizes r1n_count]} { dict set sizes r1n_count 0 }
    set parts {}
    foreach material {xhigh ndiff} prefix {r1 r1n} {
        set count [dict get $sizes ${prefix}_count]
        if {![string is integer -strict $count] || $count < 0} {
            error "${prefix}_count is $count, not a whole number of at least 0"
        }
        if {$count > 0} {
            lappend parts [list $material [dict get $sizes ${prefix}_w] [dict get $sizes ${prefix}_l] $count]
        }
    }
    if {![llength $parts]} { error "r1_count and r1n_count are both 0, so R1 has no segments" }
    return $parts
}

# Name the nets along R1, with rm between the two materials
proc r1_nets {parts} {
    return [expr {[llength $parts] > 1 ? {nr rm VSS} : {nr VSS}}]
}

# Draw the core: R1, the M13/M14 group and the M15/M16 mirror inside the guard ring
# Returns the box of the ring.
proc draw_ptat_core {r1_parts bands x0 widest channel_end} {
    global spine_high
    open_cell ptat_core
    clear_reach

    # Stack the parts of R1, one chain for each material
    set nets [r1_nets $r1_parts]
    set y -1.0
    set length 0
    foreach part $r1_parts from [lrange $nets 0 end-1] to [lrange $nets 1 end] {
        lassign $part material w l count
        set y [resistor $material $w $l $count $from $to [expr {$x0 + $widest}] [expr {$y + 1.0}]]
        set length [expr {max($length, [dict get [res_unit $material $w $l] length])}]
    }
    puts "layout: R1 takes [format %.2f $length] x [format %.2f $y] um,\
        [format %.0f [expr {$length * $y}]] um2"
    draw_bands $bands $x0 $widest [expr {$y + 1.0}]

    select top cell
    lassign [lmap value [box values] { um $value }] cx1 cy1 cx2 cy2
    set clear [expr {$::ring_clear + $::ring_w}]
    set ring [lmap value [list [expr {$cx1 - $clear}] [expr {$cy1 - $clear}] \
        [expr {max($cx2, $channel_end) + $clear}] [expr {$cy2 + $clear}]] { grid $value }]

    # Enclose the core in its guard ring
    guard_ring {*}$ring

    draw_spines [concat [lrange $nets 0 end-1] {ng pg VDD VSS}]
    return $ring
}

proc draw_ptat_bias {} {
    global root spine_x spine_width spine_high
    source [file join $root sizes apf.tcl]
    set r1_sizes {}
    foreach key {r1_w r1_l r1_count r1n_w r1n_l r1n_count} {
        if {[info exists $key]} { dict set r1_sizes $key [set $key] }
    }
    set r1_parts [r1_parts $r1_sizes]
    set spine_order [concat [lrange [r1_nets $r1_parts] 0 end-1] {ng pg VDD vbr su vs VB VSS VCG}]
    set rails {VSS VDD}

    start
    open_cell ptat_bias

    # List the matched groups of the core and of the copies
    set core_groups [list \
        [list n VSS [list \
            [list A M13 $m13_nf $m13_w $m13_l ng ng VSS] \
            [list B M14 [expr {$m14_count * $m14_nf}] $m14_w $m14_l ng pg nr]]] \
        [list p VDD [list \
            [list A M15 $m15_nf $m15_w $m15_l pg ng VDD] \
            [list B M16 $m16_nf $m16_w $m16_l pg pg VDD]]]]
    set bias_groups [list \
        [list p VDD [list \
            [list A M12 $m12_nf $m12_w $m12_l pg vbr VDD] \
            [list B M17 $m17_nf $m17_w $m17_l pg VCG VDD]]] \
        [list p VDD [list \
            [list A M22 $m22_nf $m22_w $m22_l VCG su VDD]]] \
        [list n VSS [list \
            [list A M11 $m11_nf $m11_w $m11_l vbr vbr VSS]]] \
        [list n VSS [list \
            [list A M20 $m20_nf $m20_w $m20_l su pg VSS] \
            [list B M21 $m21_nf $m21_w $m21_l VB su VSS]]] \
        [list n VSS [list \
            [list A M18 $m18_nf $m18_w $m18_l VCG VCG vs] \
            [list B M19 $m19_nf $m19_w $m19_l vs vs VSS]]]]

    # Size the floorplan
    # A group of up to four units keeps one row, and the resistor segments fit in the width.
    set target 0
    foreach spec [concat $core_groups $bias_groups] {
        lassign $spec kind rail letters
        lassign [group_size $kind $letters] pitch total
        if {$total <= 4} { set target [expr {max($target, ($total + 2) * $pitch)}] }
    }
    foreach part [concat $r1_parts [list [list xhigh $r2_w $r2_l $r2_count]]] {
        lassign $part material w l
        set target [expr {max($target, [dict get [res_unit $material $w $l] length])}]
    }

    # Arrange the matched groups
    set arranged {}
    foreach spec $core_groups {
        lassign $spec kind rail letters
        lappend arranged [group $kind $rail $letters $target]
    }
    set core_bands [pack $arranged $target]
    set arranged {}
    foreach spec $bias_groups {
        lassign $spec kind rail letters
        lappend arranged [group $kind $rail $letters $target]
    }
    set bias_bands [pack $arranged $target]
    set widest [expr {max([widest $core_bands], [widest $bias_bands])}]
    set x0 1.0
    set channel_end [lay_spines $spine_order $rails [grid [expr {$x0 + $widest + 1.5}]]]

    # Draw the core in its own cell
    lassign [draw_ptat_core $r1_parts $core_bands $x0 $widest $channel_end] \
        ring_x1 ring_y1 ring_x2 ring_y2
    foreach net {pg VDD VSS} { set core_high($net) $spine_high($net) }
    open_cell ptat_bias
    clear_reach
    getcell ptat_core child 0 0 parent 0 0
    select clear

    # Draw the copies, the VCG stack and the start-up above the ring
    set y [draw_bands $bias_bands $x0 $widest [expr {$ring_y2 + 1.5}]]
    puts "layout: [llength $core_bands] core bands and [llength $bias_bands] bias bands up to y = [format %.2f $y] um"

    # Draw the VB low-pass resistor
    set y [resistor xhigh $r2_w $r2_l $r2_count vbr VB [expr {$x0 + $widest}] [expr {$y + 0.7}]]

    # Place the VB and VCG capacitors, each array within the width left of the VCG spine
    set limit [expr {$spine_x(VSS) + $spine_width(VSS) / 2.0}]
    foreach name {c2 c3} net {VB VCG} {
        set count [set ${name}_count]
        set cap [cap_unit [set ${name}_w] [set ${name}_l]]
        lassign [dict get $cap plate] bx1 - bx2 -
        set room [expr {$limit - ($x0 - 0.2) - ($bx2 - $bx1)}]
        set columns [expr {max(1, min($count, int(floor($room / [dict get $cap dx])) + 1))}]
        set y [capacitors $cap $count $columns $net VSS $x0 $y]
        puts "layout: $count capacitor units of [set ${name}_w] x [set ${name}_l] on $net in $columns columns"
    }

    # Join the spines to the core and take the ports down to the foot of the cell
    foreach net {pg VDD VSS} { reach $net $core_high($net) }
    foreach net {VB VCG VDD VSS} { reach $net [expr {$ring_y1 + 0.3}] }
    draw_spines {pg VDD vbr su vs VB VSS VCG}
    return [label_ports {VB VCG VDD VSS}]
}

if {![info exists layout_library]} {
    run_cell ptat_bias { draw_ptat_bias; write_cell ptat_bias }
}
