# Shared layout procedures

set root [file normalize [file join [file dirname [info script]] ..]]

# Spacings in um
set unit_gap 0.42
set group_gap 1.0
set track_w 0.4
set track_pitch 0.7
set tap_h 0.5
set tap_clear 0.3
set diff_clear 0.4
set gate_clear 0.35
set band_gap 0.3
set tap_reach 12.0
set well_band_gap 2.0
set well_margin 0.5
set spine_w 0.6
set rail_spine_w 1.5
set spine_gap 0.5
set cap_gap 1.2
set strap_w 1.0
set bus_h 1.2
set band_overhead 3.5
set res_gap 0.6
set res_tap_clear 0.5
set ring_w 0.6
set ring_clear 1.0
set stack_tap_clear 0.4
set stack_poly_gap 0.3
set line_clear 0.2

# Convert between um and internal units (5 nm)
proc i {value} { return [expr {int(round($value * 200.0))}] }
proc um {value} { return [expr {$value / 200.0}] }
proc grid {value} { return [um [i $value]] }

proc rect {layer x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}

# Place one of the kit's vias centred at x y
proc via {kind x y {width 0} {height 0}} {
    set size [dict get {1 0.26 2 0.28 3 0.32} $kind]
    set hw [expr {max($width, $size) / 2.0}]
    set hh [expr {max($height, $size) / 2.0}]
    box values [i [expr {$x - $hw}]] [i [expr {$y - $hh}]] [i [expr {$x + $hw}]] [i [expr {$y + $hh}]]
    sky130::via${kind}_draw
}

# Open a cell for editing and remember it, so that measuring a device can come back to it
proc open_cell {name} {
    set ::cell $name
    load $name
    box values 0 0 0 0
}

# Measure one layer of the loaded cell, in um
proc extent {layer {area {-1000 -1000 1000 1000}}} {
    select clear
    box values {*}[lmap value $area { i $value }]
    select area $layer
    set found [select bbox]
    select clear
    lassign $found x1 y1 x2 y2
    if {[llength $found] != 4 || $x1 >= $x2 || $y1 >= $y2} {
        error "no $layer in [cellname list self] within $area"
    }
    return [lmap value $found { um $value }]
}

# Make a single-finger transistor and measure it
# Cells are kept by type and size, so that equal units share one definition.
proc unit {kind w l} {
    global units
    set key "$kind $w $l"
    if {[info exists units($key)]} { return $units($key) }
    set device [dict get {n sky130_fd_pr__nfet_g5v0d10v5 p sky130_fd_pr__pfet_g5v0d10v5} $kind]
    set cell [magic::gencell_makecell sky130::$device w $w l $l nf 1 m 1 guard 0 topc 1 botc 0]
    load $cell
    set gate [extent [dict get {n mvnfet p mvpfet} $kind]]
    set diff [extent [dict get {n mvndiff p mvpdiff} $kind]]
    lassign $gate gx1 gy1 gx2 gy2
    set strip [extent m1 [list $gx2 $gy1 1000 $gy2]]
    set pad [extent m1 [list $gx1 $gy2 $gx2 1000]]
    set poly [extent poly]
    load $::cell
    set units($key) [dict create cell $cell kind $kind gate $gate diff $diff strip $strip pad $pad poly $poly]
    return $units($key)
}

# Make a MIM capacitor unit and measure its plates
proc cap_unit {w l} {
    global units
    set key "mim $w $l"
    if {[info exists units($key)]} { return $units($key) }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    load $cell
    set plate [extent m3]
    set mim [extent mimcap]
    set top_plate [extent m4 $mim]
    load $::cell
    lassign $plate bx1 by1 bx2 by2
    set units($key) [dict create cell $cell plate $plate top_plate $top_plate \
        dx [expr {$bx2 - $bx1 + $::cap_gap}] dy [expr {$by2 - $by1 + $::cap_gap}]]
    return $units($key)
}

# Resistor materials: the kit's name, body and outline layers, and segments between tap rows
# The poly resistor's generator is named by its width, which must be one of the kit's. The
# n-diffusion ends must lie within 15 um of a p+ tap (LU.2), so a long chain of them takes a
# tap row after every eighth segment.
set materials {
    xhigh {name res_xhigh_po body xpres outline xpc tap_every 0}
    ndiff {name res_generic_nd__hv body mvrdn outline mvndiff tap_every 8}
}

# Make one straight resistor segment and measure its end pads
# The kit draws the segment along y; it is placed turned by 90 degrees, along x.
proc res_unit {material w l} {
    global units
    set key "$material $w $l"
    if {[info exists units($key)]} { return $units($key) }
    set info [dict get $::materials $material]
    set device sky130_fd_pr__[dict get $info name]
    if {$material eq "xhigh"} { append device _[string map {. p} [format %.2f $w]] }
    set cell [magic::gencell_makecell sky130::$device w $w l $l nx 1 guard 0]
    load $cell
    lassign [extent [dict get $info body]] - - - body_top
    lassign [extent [dict get $info outline]] x1 y1 x2 y2
    lassign [extent m1 [list -1000 $body_top 1000 1000]] px1 py1 px2 py2
    load $::cell
    set units($key) [dict create cell $cell name [dict get $info name] tap_every [dict get $info tap_every] \
        length [expr {$y2 - $y1}] height [expr {$x2 - $x1}] \
        pad_inner $py1 pad_outer $py2 pad_half [expr {($px2 - $px1) / 2.0}]]
    return $units($key)
}

# Spread letters as evenly as their counts allow
proc spread {counts} {
    set total [tcl::mathop::+ 0 {*}[dict values $counts]]
    set placed [dict map {letter count} $counts { set count 0 }]
    set sequence {}
    for {set slot 1} {$slot <= $total} {incr slot} {
        set best {}
        set lead -1e9
        dict for {letter count} $counts {
            set owed [expr {double($slot) * $count / $total - [dict get $placed $letter]}]
            if {$owed > $lead + 1e-9} {
                set lead $owed
                set best $letter
            }
        }
        dict incr placed $best
        lappend sequence $best
    }
    return $sequence
}

# Fill a rows x columns grid so that every letter has its centroid at the centre
# Cell k and cell N-1-k take the same letter. A letter with an odd count takes the centre
# cell where there is one, and any other odd units pair up next to the centre, where the
# centroid error is smallest. Cells left over are dummies (.) at the outer ends.
proc centroid_grid {counts rows columns} {
    set cells [expr {$rows * $columns}]
    dict set counts . [expr {$cells - [tcl::mathop::+ 0 {*}[dict values $counts]]}]
    set pairs {}
    set odd {}
    dict for {letter count} $counts {
        if {$count / 2 > 0 && $letter ne "."} { dict set pairs $letter [expr {$count / 2}] }
        if {$count % 2} { lappend odd $letter }
    }
    set grid [lrepeat $cells .]
    if {$cells % 2} {
        lset grid [expr {$cells / 2}] [lindex $odd 0]
        set odd [lrange $odd 1 end]
    }
    set half [lrepeat [expr {[dict get $counts .] / 2}] {. .}]
    if {[dict size $pairs]} {
        foreach letter [spread $pairs] { lappend half [list $letter $letter] }
    }
    foreach {first second} $odd { lappend half [list $first $second] }
    set k 0
    foreach pair $half {
        lset grid $k [lindex $pair 0]
        lset grid [expr {$cells - 1 - $k}] [lindex $pair 1]
        incr k
    }
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend result [lrange $grid [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
    }
    return $result
}

# Find the unit pitch and the unit count of a matched group
proc group_size {kind letters} {
    set pitch 0
    set total 0
    foreach entry $letters {
        lassign $entry - - count w l
        lassign [dict get [unit $kind $w $l] diff] x1 - x2 -
        set pitch [expr {max($pitch, $x2 - $x1 + $::unit_gap)}]
        incr total $count
    }
    return [list [expr {ceil($pitch * 100.0) / 100.0}] $total]
}

# Arrange a matched group as rows of units with a dummy at both ends
# Each letter is {letter device count w l gate drain source}. The group takes as few rows
# as keep it within the target width.
proc group {kind rail letters target} {
    set counts {}
    foreach entry $letters {
        lassign $entry letter device count w l gate drain source
        dict set counts $letter $count
        set info [unit $kind $w $l]
        dict set info gate_net $gate
        dict set info drain_net $drain
        dict set info source_net $source
        dict set kinds $letter $info
    }
    lassign [group_size $kind $letters] pitch total
    for {set rows 1} {$rows < $total} {incr rows} {
        set columns [expr {($total + $rows - 1) / $rows}]
        if {($columns + 2) * $pitch <= $target} { break }
    }
    set columns [expr {($total + $rows - 1) / $rows}]
    set grid [centroid_grid $counts $rows $columns]
    set first [lindex $letters 0 0]
    set cells [expr {$rows * $columns}]
    set result {}
    set k 0
    foreach line $grid {
        set line [list D {*}$line D]
        set row {}
        set text ""
        for {set c 0} {$c < [llength $line]} {incr c} {
            set letter [lindex $line $c]
            if {$letter in {D .}} {
                set near [lindex $line [expr {$c == 0 ? 1 : $c - 1}]]
                if {$near in {D .}} { set near $first }
                set info [dict get $kinds $near]
                dict set info role dummy
            } else {
                set info [dict get $kinds $letter]
                dict set info role active
            }
            append text $letter
            # Mirror the second half, so that partners face each other
            dict set info drain_left 1
            if {$letter ne "D"} {
                dict set info drain_left [expr {$k < ($cells + 1) / 2}]
                incr k
            }
            lappend row $info
        }
        lappend result [dict create kind $kind rail $rail pitch $pitch units $row text $text]
    }
    set legend [join [lmap entry $letters { format "%s=%s" [lindex $entry 0] [lindex $entry 1] }] " "]
    puts "layout: $legend in $rows x $columns: [join [lmap row $result { dict get $row text }] " / "]"
    return $result
}

proc row_width {row} {
    return [expr {[llength [dict get $row units]] * [dict get $row pitch]}]
}

# Pack rows into bands of one kind
# Groups of one row share a band while it fits; the rows of a larger group keep a band each.
proc pack {groups target} {
    set bands {}
    foreach rows $groups {
        set alone [expr {[llength $rows] > 1}]
        foreach row $rows {
            set width [row_width $row]
            set last [lindex $bands end]
            if {!$alone && [llength $bands] && [dict get $last shared]
                    && [dict get $last kind] eq [dict get $row kind]
                    && [dict get $last width] + $::group_gap + $width <= $target} {
                dict lappend last rows $row
                dict set last width [expr {[dict get $last width] + $::group_gap + $width}]
                lset bands end $last
            } else {
                lappend bands [dict create kind [dict get $row kind] rail [dict get $row rail] \
                    shared [expr {!$alone}] width $width rows [list $row]]
            }
        }
    }
    return $bands
}

proc widest {bands} {
    set widest 0
    foreach band $bands { set widest [expr {max($widest, [dict get $band width])}] }
    return $widest
}

# Lay out the spines of the channel from x, in the given order
proc lay_spines {order rails x} {
    global spine_x spine_width
    array unset spine_x
    array unset spine_width
    foreach net $order {
        set spine_width($net) [expr {$net in $rails ? $::rail_spine_w : $::spine_w}]
        set spine_x($net) [grid [expr {$x + $spine_width($net) / 2.0}]]
        set x [expr {$x + $spine_width($net) + $::spine_gap}]
    }
    return $x
}

proc channel_width {order rails} {
    set width 0
    foreach net $order {
        set width [expr {$width + ($net in $rails ? $::rail_spine_w : $::spine_w) + $::spine_gap}]
    }
    return $width
}

# Forget the connection heights of the previous cell
proc clear_reach {} {
    global spine_low spine_high
    array unset spine_low
    array unset spine_high
}

# Record a connection height on a spine
proc reach {net y} {
    global spine_low spine_high
    if {![info exists spine_low($net)] || $y < $spine_low($net)} { set spine_low($net) $y }
    if {![info exists spine_high($net)] || $y > $spine_high($net)} { set spine_high($net) $y }
}

# Run a metal 2 line from x to its net's spine and drop a via 2 there
proc to_spine {net x y height} {
    global spine_x spine_width
    set sx $spine_x($net)
    set hw [expr {$spine_width($net) / 2.0}]
    rect m2 $x [expr {$y - $height / 2.0}] [expr {$sx + $hw}] [expr {$y + $height / 2.0}]
    via 2 $sx $y [expr {2 * $hw - 0.2}] 0.28
    reach $net $y
}

# Run a metal 3 riser from a metal 1 line at x, from, up or down to the height to
# A riser that lands ends on a metal 2 track with a via 2.
proc riser {x from to {land 1}} {
    set hw [expr {$::spine_w / 2.0}]
    set step [expr {$to > $from ? 0.2 : -0.2}]
    via 1 $x $from
    via 2 $x $from
    set end [expr {$land ? $to + $step : $to}]
    rect m3 [expr {$x - $hw}] [expr {min($from - $step, $end)}] [expr {$x + $hw}] [expr {max($from - $step, $end)}]
    if {$land} { via 2 $x $to }
}

# Draw the spines of the listed nets between their lowest and highest connections
proc draw_spines {nets} {
    global spine_x spine_width spine_low spine_high
    foreach net $nets {
        if {![info exists spine_low($net)]} { error "the spine of $net joins nothing" }
        set hw [expr {$spine_width($net) / 2.0}]
        set sx $spine_x($net)
        rect m3 [expr {$sx - $hw}] [expr {$spine_low($net) - 0.3}] [expr {$sx + $hw}] [expr {$spine_high($net) + 0.3}]
    }
}

# Label the ports at the foot of their spines, in port order
# A port with no spine is labelled where feet gives it, as {x y width}.
proc label_ports {ports {feet {}}} {
    global spine_x spine_width spine_low
    set index 1
    set places {}
    foreach net $ports {
        if {[dict exists $feet $net]} {
            lassign [dict get $feet $net] sx sy width
            set hw [expr {$width / 2.0}]
        } else {
            set hw [expr {$spine_width($net) / 2.0}]
            set sx $spine_x($net)
            set sy [expr {$spine_low($net) - 0.3}]
        }
        box values [i [expr {$sx - $hw}]] [i $sy] [i [expr {$sx + $hw}]] [i [expr {$sy + 0.5}]]
        label $net c m3
        port make $index
        dict set places $net [list $sx $sy [expr {2 * $hw}]]
        incr index
    }
    return $places
}

# Draw a substrate or well tap strip from x1 to x2 with its bottom at y, in metal 1
proc tap_strip {kind x1 x2 y} {
    set height $::tap_h
    set middle [expr {$y + $height / 2.0}]
    lassign [dict get {n {mvpsd mvpsc} p {mvnsd mvnsc}} $kind] diff contact
    rect $diff $x1 $y $x2 [expr {$y + $height}]
    rect $contact [expr {$x1 + 0.12}] [expr {$middle - 0.085}] [expr {$x2 - 0.12}] [expr {$middle + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$middle - 0.085}] [expr {$x2 - 0.04}] [expr {$middle + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$middle - 0.085}] [expr {$x2 - 0.2}] [expr {$middle + 0.085}]
    rect m1 $x1 $y $x2 [expr {$y + $height}]
}

# Draw a tap strip and tie it to the rail's spine in metal 2
proc tap {kind rail x1 x2 y} {
    set height $::tap_h
    set middle [expr {$y + $height / 2.0}]
    tap_strip $kind $x1 $x2 $y
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.5} {set x [expr {$x + 2.0}]} {
        via 1 [grid $x] $middle
    }
    to_spine $rail $x1 $middle $height
}

# Draw one band: tap, source and drain tracks, units, gate tracks
# Returns the top of the band, its left and right ends and the top of what the n-well must cover.
proc draw_band {band y0 x0} {
    global tap_h tap_clear diff_clear gate_clear track_w track_pitch group_gap
    set kind [dict get $band kind]
    set rail [dict get $band rail]

    # Place the units along x
    set placed {}
    set x $x0
    foreach row [dict get $band rows] {
        set pitch [dict get $row pitch]
        foreach info [dict get $row units] {
            dict set info x [grid [expr {$x + $pitch / 2.0}]]
            lappend placed $info
            set x [expr {$x + $pitch}]
        }
        set x [expr {$x + $group_gap}]
    }
    set x1 [grid [expr {$x0 - 0.2}]]
    set x2 [grid [expr {$x - $group_gap + 0.2}]]

    # Collect the nets of the tracks
    set below {}
    set above {}
    foreach info $placed {
        if {[dict get $info role] ne "active"} { continue }
        foreach net [list [dict get $info drain_net] [dict get $info source_net]] {
            if {$net ne $rail && $net ni $below} { lappend below $net }
        }
        set net [dict get $info gate_net]
        if {$net ni $above} { lappend above $net }
    }

    # Draw the tap and its rail
    set tap_y [expr {$y0 + $tap_h / 2.0}]
    tap $kind $rail $x1 $x2 $y0

    # Draw the source and drain tracks
    set track_y {}
    set y [expr {$y0 + $tap_h + $tap_clear + $track_w / 2.0}]
    foreach net $below {
        dict set track_y $net $y
        set y [expr {$y + $track_pitch}]
    }
    set diff_y [expr {$y - $track_pitch + $track_w / 2.0 + $diff_clear}]
    if {![llength $below]} { set diff_y [expr {$y0 + $tap_h + $diff_clear + 0.2}] }

    # Place the units on a common diffusion edge
    set pad_top 0
    set units_here {}
    set diff_top 0
    foreach info $placed {
        lassign [dict get $info diff] - dy1 - dy2
        dict set info y [grid [expr {$diff_y - $dy1}]]
        set origin [dict get $info y]
        getcell [dict get $info cell] child 0 0 parent [i [dict get $info x]] [i $origin]
        select clear
        set pad_top [expr {max($pad_top, $origin + [lindex [dict get $info pad] 3])}]
        set diff_top [expr {max($diff_top, $origin + $dy2)}]
        lappend units_here $info
    }
    set gate_y {}
    set y [expr {$pad_top + $gate_clear}]
    foreach net $above {
        dict set gate_y $net $y
        set y [expr {$y + $track_pitch}]
    }

    # Wire every unit
    set start {}
    set finish {}
    set gate_start {}
    foreach info $units_here {
        set xc [dict get $info x]
        set origin [dict get $info y]
        lassign [dict get $info strip] sx1 sy1 sx2 sy2
        lassign [dict get $info pad] px1 py1 px2 py2
        if {[dict get $info role] eq "dummy"} {
            # Tie gate, source and drain of a dummy to the rail
            rect m1 [expr {$xc - $sx2}] $tap_y [expr {$xc + $sx2}] [expr {$origin + $py2}]
            continue
        }
        set offset [expr {($sx1 + $sx2) / 2.0}]
        set half [expr {($sx2 - $sx1) / 2.0}]
        set left [dict get $info source_net]
        set right [dict get $info drain_net]
        if {[dict get $info drain_left]} { lassign [list $left $right] right left }
        foreach side {-1 1} net [list $left $right] {
            set x [grid [expr {$xc + $side * $offset}]]
            set top [expr {$origin + $sy1 + 0.1}]
            if {$net eq $rail} {
                rect m1 [expr {$x - $half}] $tap_y [expr {$x + $half}] $top
            } else {
                set y [dict get $track_y $net]
                rect m1 [expr {$x - $half}] $y [expr {$x + $half}] $top
                via 1 $x $y
                if {![dict exists $start $net]} { dict set start $net $x }
                dict set finish $net $x
            }
        }
        set y [dict get $gate_y [dict get $info gate_net]]
        set rise [expr {min(0.36, $px2 - $px1) / 2.0}]
        rect m1 [expr {$xc - $rise}] [expr {$origin + $py1}] [expr {$xc + $rise}] $y
        via 1 $xc $y
        if {![dict exists $gate_start [dict get $info gate_net]]} { dict set gate_start [dict get $info gate_net] $xc }
    }

    # Run each track from its first via to the channel
    # A net with no spine keeps its track between its end vias, and the caller joins it there.
    dict for {net y} $track_y {
        set x [expr {[dict get $start $net] - 0.3}]
        if {[info exists ::spine_x($net)]} {
            to_spine $net $x $y $track_w
        } else {
            set end [expr {[dict get $finish $net] + 0.3}]
            rect m2 $x [expr {$y - $track_w / 2.0}] $end [expr {$y + $track_w / 2.0}]
            set ::local_track($net) [list $y $x $end]
        }
    }
    dict for {net y} $gate_y { to_spine $net [expr {[dict get $gate_start $net] - 0.3}] $y $track_w }

    set top [expr {$y0 + $tap_h}]
    if {[dict size $gate_y]} { set top [expr {[lindex [dict values $gate_y] end] + $track_w / 2.0}] }

    # Add a second tap above wide units, to keep every diffusion within latch-up reach of a tap
    set well_top $diff_top
    if {$diff_top - $y0 > $::tap_reach} {
        set y [grid [expr {$top + $::tap_clear}]]
        tap $kind $rail $x1 $x2 $y
        set top [expr {$y + $tap_h}]
        set well_top $top
    }
    return [list $top $x1 $x2 $well_top]
}

# Find the greatest common divisor
proc gcd {a b} {
    while {$b} { lassign [list $b [expr {$a % $b}]] a b }
    return $a
}

# Find the fewest rows that fill every column pair of a stack within the target width
# Returns the rows and the width.
proc stack_shape {kind rail entries target} {
    global unit_gap
    set common 0
    foreach entry $entries {
        lassign $entry device count - - gate - source
        set common [expr {$common ? [gcd $common $count] : $count}]
        if {$source ne $rail} { error "$device has its source on $source, not on $rail" }
        if {$gate ne [lindex $entries 0 4]} { error "$device has its gate apart from the stack" }
    }
    if {$common % 2} {
        error "the units of [join [lmap entry $entries { lindex $entry 0 }] ", "] do not fill column pairs"
    }
    for {set rows 1} {$rows <= $common / 2} {incr rows} {
        if {($common / 2) % $rows} { continue }
        set width 0
        foreach entry $entries {
            lassign $entry - count w l
            lassign [dict get [unit $kind $w $l] diff] x1 - x3 -
            set width [expr {$width + $count / $rows * ($x3 - $x1 + $unit_gap)}]
        }
        if {$width <= $target || $rows == $common / 2} { break }
    }
    return [list $rows $width]
}

# Stack single-finger units in columns, two columns sharing one drain line
# Each entry is {device count w l gate drain source}, on one gate and with the rail as source.
# Rows alternate in orientation, so that two rows face each other with their gate pads and a tap
# strip runs before the next two. A dummy row closes the stack at both ends. Returns the top,
# the height of the gate join and the drain lines as {net x bottom top}, where bottom and top
# are the middles of the end strips.
proc stack {kind rail entries x2 y target} {
    global tap_h stack_tap_clear stack_poly_gap line_clear unit_gap track_w
    lassign [stack_shape $kind $rail $entries $target] rows width

    # List the columns from the left
    set columns {}
    set edge [expr {$x2 - $width}]
    set edges [list $edge]
    foreach entry $entries {
        lassign $entry device count w l gate drain
        set info [unit $kind $w $l]
        lassign [dict get $info diff] x1 - x3 -
        set pitch [expr {$x3 - $x1 + $unit_gap}]
        for {set k 0} {$k < $count / $rows} {incr k} {
            dict set info x [grid [expr {$edge + $pitch / 2.0}]]
            dict set info pitch $pitch
            dict set info drain_net $drain
            dict set info drain_right [expr {$k % 2 == 0}]
            lappend columns $info
            set edge [expr {$edge + $pitch}]
            lappend edges $edge
        }
    }

    # Stack the rows from the bottom tap
    # A unit cell has its gate pad on top, and a row turned upside down has it below.
    set dy1 1e9; set dy2 -1e9; set py1 1e9; set py2 -1e9
    foreach column $columns {
        lassign [dict get $column diff] - d1 - d2
        lassign [dict get $column poly] - p1 - p2
        set dy1 [expr {min($dy1, $d1)}]
        set dy2 [expr {max($dy2, $d2)}]
        set py1 [expr {min($py1, $p1)}]
        set py2 [expr {max($py2, $p2)}]
    }
    set total [expr {$rows + 2}]
    set taps [list $y]
    set origins {}
    set base [expr {$y + $tap_h}]
    for {set row 0} {$row < $total} {incr row} {
        set up [expr {$row % 2 == 0}]
        if {$up} {
            set origin [grid [expr {max($base + $stack_tap_clear - $dy1, $base + $line_clear - $py1)}]]
            lappend origins $origin
            if {$row == $total - 1} {
                set diff_top [expr {$origin + $dy2}]
                set poly_top [expr {$origin + $py2}]
            } else {
                continue
            }
        } else {
            set origin [grid [expr {[lindex $origins end] + 2 * $py2 + $stack_poly_gap}]]
            lappend origins $origin
            set diff_top [expr {$origin - $dy1}]
            set poly_top [expr {$origin - $py1}]
        }
        set tap_y [grid [expr {max($diff_top + $stack_tap_clear, $poly_top + $line_clear)}]]
        lappend taps $tap_y
        set base [expr {$tap_y + $tap_h}]
    }

    # Place the units, tie the dummies to the rail and drop a via on every active gate pad
    set pad_low 1e9
    foreach column $columns {
        set xc [dict get $column x]
        lassign [dict get $column strip] - sy1 sx2 sy2
        lassign [dict get $column pad] - qy1 - qy2
        for {set row 0} {$row < $total} {incr row} {
            set origin [lindex $origins $row]
            set up [expr {$row % 2 == 0}]
            if {$up} {
                getcell [dict get $column cell] child 0 0 parent [i $xc] [i $origin]
            } else {
                getcell [dict get $column cell] v child 0 0 parent [i $xc] [i $origin]
            }
            select clear
            if {$row == 0 || $row == $total - 1} {
                set low [expr {$up ? $origin + $sy1 : $origin - $qy2}]
                set high [expr {$up ? $origin + $qy2 : $origin - $sy1}]
                rect m1 [expr {$xc - $sx2}] $low [expr {$xc + $sx2}] $high
            } else {
                set pad_y [expr {$origin + ($up ? 1 : -1) * ($qy1 + $qy2) / 2.0}]
                via 1 $xc $pad_y
                set pad_low [expr {min($pad_low, $pad_y)}]
            }
        }
    }

    # Draw the lines on the column edges
    # A line keeps clear of the gate pads on both sides and overlaps both contact strips.
    # Rail lines run the whole height, and a drain line runs between its end strips.
    set count [llength $columns]
    set first [lindex $origins 1]
    set last [lindex $origins end-1]
    set last_up [expr {$total % 2 == 0}]
    set lines {}
    set drains {}
    for {set k 0} {$k <= $count} {incr k} {
        set bx [grid [lindex $edges $k]]
        set margins {}
        foreach index [list [expr {$k - 1}] $k] {
            set column [lindex $columns [expr {max(0, min($count - 1, $index))}]]
            lassign [dict get $column pad] - - qx2 -
            lappend margins [expr {[dict get $column pitch] / 2.0 - $qx2 - $line_clear}]
        }
        set lx1 [grid [expr {$bx - [lindex $margins 0]}]]
        set lx2 [grid [expr {$bx + [lindex $margins 1]}]]
        if {$k > 0 && [dict get [lindex $columns [expr {$k - 1}]] drain_right]} {
            set column [lindex $columns $k]
            lassign [dict get $column strip] - sy1 - sy2
            set middle [expr {($sy1 + $sy2) / 2.0}]
            set high [expr {$last_up ? $last + $sy2 : $last - $sy1}]
            rect m1 $lx1 [expr {$first - $sy2}] $lx2 $high
            lappend lines [list drain $lx1 $lx2]
            lappend drains [list [dict get $column drain_net] $bx [expr {$first - $middle}] \
                [expr {$last_up ? $last + $middle : $last - $middle}]]
        } else {
            rect m1 $lx1 $y $lx2 [expr {[lindex $taps end] + $tap_h}]
            lappend lines [list rail $lx1 $lx2]
        }
    }

    # Draw the taps, cut around the drain lines between the end rows
    set x1 [lindex $lines 0 1]
    set x3 [lindex $lines end 2]
    tap $kind $rail $x1 $x3 [lindex $taps 0]
    tap_strip $kind $x1 $x3 [lindex $taps end]
    foreach tap_y [lrange $taps 1 end-1] {
        set from $x1
        foreach line $lines {
            lassign $line role lx1 lx2
            if {$role ne "drain"} { continue }
            tap_strip $kind $from [grid [expr {$lx1 - 0.3}]] $tap_y
            set from [grid [expr {$lx2 + 0.3}]]
        }
        tap_strip $kind $from $x3 $tap_y
    }

    # Join the gates of every column above the top tap
    set gate [lindex $entries 0 4]
    set join_y [grid [expr {[lindex $taps end] + $tap_h + 0.3 + $track_w / 2.0}]]
    foreach column $columns {
        set xc [dict get $column x]
        rect m2 [expr {$xc - $track_w / 2.0}] [expr {$pad_low - 0.2}] [expr {$xc + $track_w / 2.0}] \
            [expr {$join_y + $track_w / 2.0}]
    }
    to_spine $gate [expr {[dict get [lindex $columns 0] x] - 0.3}] $join_y $track_w

    set layout {}
    foreach entry $entries {
        lassign $entry device count
        lappend layout "$device [expr {$count / $rows}] columns"
    }
    puts "layout: [join $layout " and "] of $rows units, stacked in $total rows with a dummy row at both ends"
    return [dict create top [expr {$join_y + $track_w / 2.0}] join $join_y drains $drains]
}

# Draw bands from y upwards, right-aligned at x0 + widest, and return the top
# Consecutive p bands share one n-well.
proc draw_bands {bands x0 widest y} {
    set kind [dict get [lindex $bands 0] kind]
    set wells {}
    set well {}
    foreach band $bands {
        if {[dict get $band kind] ne $kind} {
            set y [expr {$y + $::well_band_gap}]
            set kind [dict get $band kind]
            if {[llength $well]} { lappend wells $well }
            set well {}
        }
        set y [grid $y]
        # Right-align every band on the channel, so that tracks stay short
        set left [grid [expr {$x0 + $widest - [dict get $band width]}]]
        lassign [draw_band $band $y $left] top x1 x2 well_top
        if {$kind eq "p"} {
            set edge $::well_margin
            set box [list [expr {$x1 - $edge}] [expr {$y - $edge}] [expr {$x2 + $edge}] [expr {$well_top + $edge}]]
            if {[llength $well]} {
                set well [list [expr {min([lindex $well 0], [lindex $box 0])}] [lindex $well 1] \
                    [expr {max([lindex $well 2], [lindex $box 2])}] [lindex $box 3]]
            } else {
                set well $box
            }
        }
        set y [expr {$top + $::band_gap}]
    }
    if {[llength $well]} { lappend wells $well }
    foreach well $wells { rect nwell {*}[lmap value $well { grid $value }] }
    return $y
}

# Draw a resistor of straight segments in series, from one net's spine to another's
# The segments run along x with their right ends at x2 and are stacked from y up. Neighbours
# are joined in metal 1 at alternate ends, so that no bend changes the value. A material with
# tap rows gets a VSS tap between segments, cut short of the join that crosses it.
proc resistor {material w l count from to x2 y} {
    set info [res_unit $material $w $l]
    set length [dict get $info length]
    set height [dict get $info height]
    set inner [dict get $info pad_inner]
    set outer [dict get $info pad_outer]
    set half [dict get $info pad_half]
    set every [dict get $info tap_every]
    set pitch [grid [expr {$height + $::res_gap}]]
    set tap_pitch [grid [expr {$height + 2 * $::res_tap_clear + $::tap_h}]]
    set xc [grid [expr {$x2 - $length / 2.0}]]
    set yc [grid [expr {$y + $height / 2.0}]]
    set centres {}
    set taps {}
    for {set k 0} {$k < $count} {incr k} {
        if {$k > 0 && $every > 0 && $k % $every == 0} {
            lappend taps [expr {$k - 1}]
            set yc [expr {$yc + $tap_pitch}]
        } elseif {$k > 0} {
            set yc [expr {$yc + $pitch}]
        }
        getcell [dict get $info cell] 90 child 0 0 parent [i $xc] [i $yc]
        select clear
        lappend centres $yc
    }

    # Join the neighbours, left after even segments and right after odd ones
    for {set k 0} {$k < $count - 1} {incr k} {
        set side [expr {$k % 2 ? 1 : -1}]
        set a [expr {$xc + $side * $inner}]
        set b [expr {$xc + $side * $outer}]
        rect m1 [expr {min($a, $b)}] [expr {[lindex $centres $k] - $half}] [expr {max($a, $b)}] \
            [expr {[lindex $centres [expr {$k + 1}]] + $half}]
    }

    # Tie the tap rows to VSS
    foreach k $taps {
        set ty [grid [expr {[lindex $centres $k] + $height / 2.0 + $::res_tap_clear}]]
        if {$k % 2} {
            tap n VSS [grid [expr {$xc - $length / 2.0}]] [grid [expr {$xc + $inner - 0.3}]] $ty
        } else {
            tap n VSS [grid [expr {$xc - $inner + 0.3}]] [grid [expr {$xc + $length / 2.0}]] $ty
        }
    }

    # Take the free ends to their spines
    # An odd chain ends on the left. That end rises one pitch in metal 1, so that its line
    # to the spine passes over the chain instead of along the first line.
    set middle [expr {($inner + $outer) / 2.0}]
    set top [expr {[lindex $centres end] + $height / 2.0}]
    set first [lindex $centres 0]
    set x [grid [expr {$xc + $middle}]]
    via 1 $x $first
    to_spine $from [expr {$x - 0.3}] $first $::track_w
    set y [lindex $centres end]
    if {$count % 2} {
        set x [grid [expr {$xc - $middle}]]
        set y [expr {$y + $pitch}]
        rect m1 [expr {$xc - $outer}] [expr {[lindex $centres end] - $half}] [expr {$xc - $inner}] \
            [expr {$y + $half}]
        set top [expr {$y + $half}]
    } else {
        set x [grid [expr {$xc + $middle}]]
    }
    via 1 $x $y
    to_spine $to [expr {$x - 0.3}] $y $::track_w
    puts "layout: $count [dict get $info name] segments of $w x $l from $from to $to"
    return $top
}

# Place an array of MIM units above y and strap their top plates to one spine
# A metal 4 bus under the array joins the straps and the top net's spine; the bottom plates
# share one metal 3 sheet that reaches over the bottom net's spine. Returns the top of the sheet.
proc capacitors {cap count columns top_net bottom_net x0 y} {
    global spine_x spine_width
    lassign [dict get $cap plate] bx1 by1 bx2 by2
    lassign [dict get $cap top_plate] tx1 ty1 tx2 ty2
    set cap_dx [dict get $cap dx]
    set cap_dy [dict get $cap dy]
    set cap_rows [expr {($count + $columns - 1) / $columns}]
    set cap_width [expr {($columns - 1) * $cap_dx + $bx2 - $bx1}]
    set bus_y1 [grid [expr {$y + 0.5}]]
    set bus_y2 [expr {$bus_y1 + $::bus_h}]
    set base_x [grid [expr {$x0 - 0.2}]]
    set base_y [grid [expr {$bus_y2 + 1.6}]]
    set placed 0
    set strap_x {}
    for {set column 0} {$column < $columns} {incr column} {
        set last_row -1
        for {set row 0} {$row < $cap_rows} {incr row} {
            if {$row * $columns + $column >= $count} { continue }
            set ox [grid [expr {$base_x + $column * $cap_dx - $bx1}]]
            set oy [grid [expr {$base_y + $row * $cap_dy - $by1}]]
            getcell [dict get $cap cell] child 0 0 parent [i $ox] [i $oy]
            select clear
            set last_row $row
            incr placed
        }
        set cx [grid [expr {$base_x + $column * $cap_dx - $bx1 + ($tx1 + $tx2) / 2.0}]]
        set top [expr {$base_y + $last_row * $cap_dy - $by1 + $ty2}]
        rect m4 [expr {$cx - $::strap_w / 2.0}] $bus_y1 [expr {$cx + $::strap_w / 2.0}] $top
        lappend strap_x $cx
    }
    set hw [expr {$spine_width($bottom_net) / 2.0}]
    set sheet_x1 [expr {min($base_x, $spine_x($bottom_net) - $hw)}]
    set sheet_x2 [expr {max($base_x + $cap_width, $spine_x($bottom_net) + $hw)}]
    set sheet_y2 [expr {$base_y + ($cap_rows - 1) * $cap_dy + $by2 - $by1}]
    rect m3 $sheet_x1 $base_y $sheet_x2 $sheet_y2
    reach $bottom_net [expr {$base_y + 1.0}]
    set bus_x1 [expr {min([lindex $strap_x 0] - $::strap_w / 2.0, $spine_x($top_net) - 0.5)}]
    set bus_x2 [expr {max([lindex $strap_x end] + $::strap_w / 2.0, $spine_x($top_net) + 0.5)}]
    rect m4 $bus_x1 $bus_y1 $bus_x2 $bus_y2
    set bus_y [expr {($bus_y1 + $bus_y2) / 2.0}]
    via 3 $spine_x($top_net) $bus_y 0.32 [expr {$::bus_h - 0.3}]
    reach $top_net [expr {$bus_y2 - 0.25}]
    reach $top_net [expr {$bus_y1 + 0.25}]
    return $sheet_y2
}

# Write the loaded cell to build/gds and report its size
proc write_cell {name} {
    select top cell
    lassign [lmap value [box values] { um $value }] x1 y1 x2 y2
    puts "layout: $name is [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um,\
        [format %.0f [expr {($x2 - $x1) * ($y2 - $y1)}]] um2"
    file mkdir [file join $::root build gds]
    gds write [file join $::root build gds $name.gds]
    puts "layout: wrote build/gds/$name.gds"
}

# Write the loaded cell's LEF abstract to build/lef under a title that names its generator
# The title is written here, not by hand, so that the committed LEF equals the rebuilt one.
proc write_lef {name} {
    set folder [file join $::root build lef]
    file mkdir $folder
    set path [file join $folder $name.lef]
    set magic_path [file join $folder $name.magic.lef]
    file delete $path $magic_path

    # Make only the labelled feet pins, and the rest of every net obstruction
    # Without -pinonly Magic makes every shape of a port's net a pin, down to li1 and the n-well.
    lef write $magic_path -pinonly

    # Put the title above Magic's text
    set source [open $magic_path r]
    set body [read $source]
    close $source
    file delete $magic_path
    set target [open $path w]
    fconfigure $target -translation lf
    puts $target "# LEF abstract of $name, generated by Magic from layout/$name.tcl in make layout"
    puts $target "# Do not edit it. Copy build/lef/$name.lef to lef/ after make layout."
    puts -nonewline $target $body
    close $target
    puts "layout: wrote build/lef/$name.lef"
}

# Run a cell's drawing procedure as a script, and exit non-zero when it fails
proc run_cell {name body} {
    if {[catch $body message]} {
        puts stderr "layout: $message"
        puts stderr $::errorInfo
        exit 1
    }
    quit -noprompt
}

# Set up Magic for drawing
proc start {} {
    units internal
    snap internal
    drc off
}
