# ZARIN-RATIO matched channel pair

# Set device sizes (w and l in um, then ng where it is not 1)
set gm_mirror_n  {0.3 8}
set gm_mirror_p  {1 4 2}
set gm_bias_p    {0.5 4}
set gm_pair      {4 2}
set gm_load      {1 8}
set gm_second    {1 8}
set gm_pass      {0.6 2}
set gm_pd_p12    {0.15 2}
set gm_pd_n13    {0.15 1}
set gm_pd_n14    {0.15 2}
set gm_pd_p15    {0.15 4}
set gm_pd_n16    {0.15 4}
set gm_res       {0.5 72}
set gm_cap       {12 12}

set ring_mirror  {2 8}
set ring_pair    {2 0.13}
set ring_diode   {3 1.5}
set ring_cross   {1.7 1.5}
set ring_pd_p30  {0.15 1}
set ring_pd_p31  {0.15 0.5}
set ring_hold    {0.15 50}
set ring_pd_p34  {0.15 4}
set ring_pd_n35  {0.15 0.5}
set ring_pd_n36  {0.15 8}
set ring_pd_n37  {0.15 0.5}
set ring_pd_n38  {0.15 0.5}
set ring_pd_p39  {0.15 0.5}
set ring_pd_n40  {0.15 0.5}
set ring_pd_p41  {0.15 0.5}
set ring_cap     {12 12}

set swap_inv     {0.3 0.13}
set swap_gate    {0.5 0.13}

# Set track pitch and device spacing
set track_pitch 0.5
set spacing 0.45
set pitch $track_pitch

# Set the ring floor plan: track pitch, column pitch, pair to load and load to rail distances,
# tail track distance, mirror pitch, and the track levels under the pairs and under the loads
set ring_pitch 0.8
set ring_column 2.5
set ring_gap 3.8
set rail_gap 2.08
set tail_gap 2.6
set mirror_pitch 3.13
set hop_offsets {0.32 -0.7 -2.15 -3.0}
set link_offsets {-0.1 -1.1 -2.3 -3.3}

set top zr_pair
if {![info exists gdsfile]} { set gdsfile build/gds/zr_pair.gds }

# Snap to the 5 nm grid
proc snap {v} { return [expr {round($v / 0.005) * 0.005}] }

# Paint rectangles and wires
proc rect {layer x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top [snap [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.2}} { rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}] }
proc vwire {layer x y1 y2 {width 0.2}} { rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2 }

# Draw vias with endcaps along the wire
proc via1 {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect m4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
}

# Stack a rail up to Metal4, two cuts wide
proc stack {x y} {
    foreach layer {m1 m2 m3 m4} {
        rect $layer [expr {$x - 0.65}] [expr {$y - 0.25}] [expr {$x + 0.65}] [expr {$y + 0.25}]
    }
    foreach cut {via1 via2 via3} {
        foreach dx {-0.4 0.4} {
            rect $cut [expr {$x + $dx - 0.1}] [expr {$y - 0.1}] [expr {$x + $dx + 0.1}] [expr {$y + 0.1}]
        }
    }
}

# Make one cell for each device size with the kit's generator
proc device_cell {generator w l nf {face up}} {
    global cell_pins
    set cell ${generator}_[string map {. p} ${w}_${l}_${nf}]
    if {$face eq "down"} { append cell _down }
    if {[info exists cell_pins($cell)]} { return $cell }
    set up [expr {$face eq "up"}]
    set params [list w $w l $l nf $nf guard 0 topc $up botc [expr {!$up}] viasrc 0 viadrn 0 viagate 0 conn_gates [expr {$nf > 1}]]
    set params [sg13g2::${generator}_check [dict merge [sg13g2::${generator}_defaults] $params]]
    cellname create $cell
    pushstack $cell
    sg13g2::${generator}_draw $params
    property library sg13g2
    property gencell $generator
    property parameters $params
    popstack
    load $cell
    findlabel [expr {$nf == 1 ? "D" : "D0"}]
    lassign [box values] drain_x drain_y
    findlabel G
    set gate_y [lindex [box values] 1]
    set cell_pins($cell) [list $drain_x $drain_y $gate_y]
    return $cell
}

# Keep the wiring for the final pass and the short check
set stubs {}
set risers {}
array set tracks {}

proc stub {net x y1 y2} {
    global stubs
    vwire m2 $x $y1 $y2
    lappend stubs [list $net $x [expr {min($y1, $y2) - 0.15}] [expr {max($y1, $y2) + 0.15}]]
}

# Find the track of a net beside a row
proc track {row side net x} {
    global tracks track_rows levels
    set key $row/$side/$net
    set pitch [dict get $levels($row) pitch]
    if {![info exists tracks($key)]} {
        set index -1
        set i 0
        foreach entry $track_rows($row/$side) {
            if {[lsearch -exact $entry $net] >= 0} { set index $i }
            incr i
        }
        if {$index < 0} { error "net $net has no $side track in row $row" }
        if {$side eq "gate"} {
            set y [expr {[dict get $levels($row) gate] + 0.6 + $index * $pitch}]
        } else {
            set y [expr {[dict get $levels($row) rail] - 0.6 - $index * $pitch}]
        }
        set tracks($key) [list [snap $y] {}]
    }
    lassign $tracks($key) y xs
    lappend xs $x
    set tracks($key) [list $y $xs]
    return $y
}

# Join a pin to its track: Metal1 out of the device, then Metal2
proc drop {row side net x y level} {
    rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $level
    via1 $x $level
    set y [track $row $side $net $x]
    stub $net $x $level $y
    via2 $x $y
}

# Place a row of devices with gate tracks above and source and drain tracks below
proc row {name type ytop devices gate_tracks sd_tracks {x0 0.0}} {
    global cell_pins levels track_rows pitch spacing top pins
    set track_rows($name/gate) $gate_tracks
    set track_rows($name/sd) $sd_tracks
    set generator [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]

    # Place along x
    set x $x0
    set last $x0
    set well ""
    set placed {}
    set gate_height 0.0
    foreach entry $devices {
        set kind [lindex $entry 0]
        if {$kind eq "gap"} { set x [expr {$x + [lindex $entry 1]}]; continue }
        if {$kind eq "at"} { set x [expr {max($x, [lindex $entry 1])}]; continue }
        if {$kind eq "well"} {
            if {$well ne ""} { lappend wells [list $well $well_start $last] }
            set well [lindex $entry 1]
            set well_start $x
            continue
        }
        lassign $entry inst size drain gate source option
        lassign $size w l nf
        if {$nf eq ""} { set nf 1 }
        set w [expr {$w / double($nf)}]
        set cell [device_cell $generator $w $l $nf]
        lassign $cell_pins($cell) drain_x drain_y gate_y
        set half [expr {max($w, 0.3) / 2.0}]
        set origin_x [expr {$x - $drain_x + 0.15}]
        set step [expr {$l + 0.38}]
        set bottom [expr {$drain_y - $half}]
        lappend placed [list $inst $cell $origin_x $bottom $drain_x $drain_y $gate_y $step $nf $drain $gate $source $option]
        set gate_height [expr {max($gate_height, $gate_y - $bottom)}]
        set last [expr {$origin_x + $drain_x + $nf * $step + 0.15}]
        set x [expr {$last + $spacing}]
    }
    if {$well ne ""} { lappend wells [list $well $well_start $last] }
    if {![info exists wells]} { set wells [list [list [expr {$type eq "n" ? "VSS" : "VDD"}] $x0 $last]] }

    # Set the levels along y
    set gate_level [expr {$ytop - 0.3 - max([llength $gate_tracks] - 1, 0) * $pitch - 0.6}]
    set base [expr {$gate_level - 0.45 - $gate_height}]
    set contact_level [expr {$base - 0.45}]
    set rail [expr {$base - 1.05}]
    set ybottom [expr {$rail - 0.6 - max([llength $sd_tracks] - 1, 0) * $pitch - 0.3}]
    set levels($name) [dict create gate $gate_level base $base rail $rail end $last wells $wells pitch $pitch]

    # Draw the devices and join their pins
    foreach item $placed {
        lassign $item inst cell origin_x bottom drain_x drain_y gate_y step nf drain gate source option
        set origin_y [expr {$base - $bottom}]
        load $top
        box position ${origin_x}um ${origin_y}um
        getcell $cell child 0 0 parent [snap $origin_x]um [snap $origin_y]um
        identify $inst
        set rail_net [rail_net $name [expr {$origin_x + $drain_x}]]
        for {set k 0} {$k <= $nf} {incr k} {
            set px [expr {$origin_x + $drain_x + $k * $step}]
            set py [expr {$origin_y + $drain_y}]
            set net [expr {$k % 2 ? $source : $drain}]
            set pins($inst.[expr {$k % 2 ? "S" : "D"}]$k) [list $px $py]
            if {$net eq $rail_net} {
                rect m1 [expr {$px - 0.13}] $py [expr {$px + 0.13}] $rail
            } else {
                drop $name sd $net $px $py $contact_level
            }
        }
        set gx [expr {$origin_x + $drain_x + 0.5 * $step}]
        set gy [expr {$origin_y + $gate_y}]
        set pins($inst.G) [list $gx $gy]
        if {[string match around* $option]} {
            # Tie the gate to the rail round the side of the device
            set side [expr {$gx < ($x0 + $last) / 2 ? -1 : 1}]
            if {$option eq "aroundL"} { set side -1 }
            if {$option eq "aroundR"} { set side 1 }
            set edge [expr {$side < 0 ? $origin_x + $drain_x : $origin_x + $drain_x + $nf * $step}]
            set outside [expr {$edge + $side * 0.65}]
            rect m1 [expr {$gx - 0.13}] $gy [expr {$gx + 0.13}] [expr {$gate_level + 0.13}]
            rect m1 $gx [expr {$gate_level - 0.13}] [expr {$outside - $side * 0.13}] [expr {$gate_level + 0.13}]
            rect m1 [expr {$outside - 0.13}] [expr {$gate_level + 0.13}] [expr {$outside + 0.13}] $rail
        } else {
            drop $name gate $gate $gx $gy $gate_level
        }
    }

    # Draw the taps, and the well over a p row
    foreach segment $wells {
        lassign $segment net x1 x2
        set left [expr {$x1 - 0.9}]
        set right [expr {$x2 + 0.9}]
        if {$type eq "n"} {
            rect psd $left [expr {$rail - 0.18}] $right [expr {$rail + 0.18}]
            rect psc [expr {$left + 0.1}] [expr {$rail - 0.08}] [expr {$right - 0.1}] [expr {$rail + 0.08}]
        } else {
            rect nwell [expr {$left - 0.35}] [expr {$rail - 0.55}] [expr {$right + 0.35}] $gate_level
            rect nsd $left [expr {$rail - 0.18}] $right [expr {$rail + 0.18}]
            rect nsc [expr {$left + 0.1}] [expr {$rail - 0.08}] [expr {$right - 0.1}] [expr {$rail + 0.08}]
        }
        rect m1 $left [expr {$rail - 0.13}] $right [expr {$rail + 0.13}]
    }
    return $ybottom
}

# Find the net of the rail under x
proc rail_net {row x} {
    global levels
    foreach segment [dict get $levels($row) wells] {
        lassign $segment net x1 x2
        if {$x >= $x1 - 1 && $x <= $x2 + 1} { return $net }
    }
    return ""
}

# Join a rail that is no supply to a track of its own net
proc rail_tap {row x} {
    global levels
    set rail [dict get $levels($row) rail]
    set net [rail_net $row $x]
    via1 $x $rail
    set y [track $row sd $net $x]
    stub $net $x $rail $y
    via2 $x $y
}

proc pin_x {pin} { global pins; return [lindex $pins($pin) 0] }
proc half {size} { return [list [expr {[lindex $size 0] / 2.0}] [lindex $size 1]] }

# Join every track of a net with Metal4
proc riser {net x} {
    global risers
    lappend risers [list $net $x]
}

# Draw tracks and risers, tie rails to the straps, and look for shorts
proc finish {straps} {
    global tracks risers levels stubs bank_right bank_range port_spot columns
    set m4 $columns
    foreach riser $risers {
        lassign $riser net x
        set width 0.2
        set keys [array names tracks */$net]
        if {[llength $keys] < 2} { error "riser $net at $x joins only '$keys'" }
        set ys {}
        foreach key $keys { lappend ys [lindex $tracks($key) 0] }
        set ys [lsort -real $ys]
        set y1 [expr {[lindex $ys 0] - 0.15}]
        set y2 [expr {[lindex $ys end] + 0.15}]

        # Step aside from a riser of another net that is already there
        foreach shift {0 0.5 -0.5 1.0 -1.0 1.5 -1.5 2.0 -2.0} {
            set free 1
            foreach other $m4 {
                lassign $other - ox oy1 oy2 ow
                if {abs($x + $shift - $ox) < ($width + $ow) / 2 + 0.25 && $y1 < $oy2 + 0.25 && $oy1 < $y2 + 0.25} { set free 0 }
            }
            if {$free} { break }
        }
        if {$shift != 0} { puts "zr_pair: riser $net moved by $shift um" }
        set x [expr {$x + $shift}]
        foreach key $keys {
            lassign $tracks($key) y xs
            lappend xs $x
            set tracks($key) [list $y $xs]
            via3 $x $y
        }
        vwire m4 $x $y1 $y2 $width
        lappend m4 [list $net $x $y1 $y2 $width]
        set port_spot($net) [list $x [expr {([lindex $ys 0] + [lindex $ys 1]) / 2.0}]]
    }
    set m3 {}
    foreach key [array names tracks] {
        lassign $tracks($key) y xs
        set net [lindex [split $key /] end]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        if {$x2 - $x1 < 0.8} {
            # Lengthen a lone via to the Metal3 minimum area
            set middle [expr {($x1 + $x2) / 2}]
            set x1 [expr {$middle - 0.4}]
            set x2 [expr {$middle + 0.4}]
        }
        hwire m3 $y $x1 $x2
        lappend m3 [list $net $y $x1 $x2]
    }

    # Tie supply rails to their straps, and VSS rails to the resistor guard ring
    foreach row [array names levels] {
        set rail [dict get $levels($row) rail]
        foreach segment [dict get $levels($row) wells] {
            lassign $segment net x1 x2
            if {![dict exists $straps $net]} { continue }
            set xs [dict get $straps $net]
            set left [expr {min($x1, $xs)}]
            if {$net eq "VSS" && $rail > [lindex $bank_range 0] + 1 && $rail < [lindex $bank_range 1] - 1} {
                set left [expr {min($left, $bank_right)}]
            }
            hwire m1 $rail $left [expr {max($x2, $xs)}] 0.26
            stack $xs $rail
        }
    }

    # Check spacing between nets on Metal2 to Metal4
    set errors 0
    foreach {list layer} [list $stubs m2 $m3 m3 $m4 m4] {
        set n [llength $list]
        for {set i 0} {$i < $n} {incr i} {
            set a [lindex $list $i]
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                set b [lindex $list $j]
                if {[lindex $a 0] eq [lindex $b 0]} { continue }
                if {$layer eq "m3"} {
                    lassign $a - ya xa1 xa2
                    lassign $b - yb xb1 xb2
                    set near [expr {abs($ya - $yb) < 0.405 && $xa1 < $xb2 + 0.205 && $xb1 < $xa2 + 0.205}]
                } else {
                    lassign $a - xa ya1 ya2 wa
                    lassign $b - xb yb1 yb2 wb
                    if {$wa eq ""} { set wa 0.2 }
                    if {$wb eq ""} { set wb 0.2 }
                    set near [expr {abs($xa - $xb) < ($wa + $wb) / 2 + 0.205 && $ya1 < $yb2 + 0.205 && $yb1 < $ya2 + 0.205}]
                }
                if {$near} {
                    puts "zr_pair: $layer of [lindex $a 0] too close to [lindex $b 0]: $a, $b"
                    incr errors
                }
            }
        }
    }
    return $errors
}

# Draw the rows
puts "zr_pair: drawing devices"
load $top -silent

# Name a ring node, stage 4 being the outputs
proc node {side k c} {
    if {$k == 4} { return OUT[string toupper $side]_[string toupper $c] }
    return $side${k}_$c
}
proc other {side} { return [expr {$side eq "n" ? "p" : "n"}] }

# Place a device by its drain contact, and return drain x, source x, gate height and contact half length
proc put {inst type size x y {face up}} {
    global top cell_pins
    lassign $size w l
    set cell [device_cell [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}] $w $l 1 $face]
    lassign $cell_pins($cell) drain_x drain_y gate_y
    load $top
    getcell $cell child 0 0 parent [snap [expr {$x - $drain_x}]]um [snap [expr {$y - $drain_y}]]um
    identify $inst
    return [list $x [expr {$x - 2 * $drain_x}] [expr {$y + $gate_y - $drain_y}] [expr {max($w / 2.0 - 0.07, 0.08)}]]
}

# Stand a p device on end with its drain towards way (-1 down, 1 up), and return drain y, source y,
# gate x and contact half length
proc stand {inst size x y way} {
    global top cell_pins
    lassign $size w l
    set cell [device_cell sg13_lv_pmos $w $l 1]
    lassign $cell_pins($cell) drain_x drain_y gate_y
    load $top
    getcell $cell [expr {$way < 0 ? 270 : 90}] child 0 0 parent [snap [expr {$x - $way * $drain_y}]]um [snap $y]um
    identify $inst
    return [list [expr {$y - $way * $drain_x}] [expr {$y + $way * $drain_x}] [expr {$x - $way * ($drain_y - $gate_y)}] [expr {$w / 2.0 - 0.07}]]
}

# Tie the gate to one contact, or to both, at the gate end of the contacts
proc tie {contact other gate half y {both 0}} {
    set outer [expr {$contact < $other ? $contact - 0.13 : $contact + 0.13}]
    set inner [expr {$both ? $other + ($other > $contact ? 0.13 : -0.13) : ($contact + $other) / 2.0}]
    set up [expr {$gate > $y ? 1 : -1}]
    rect m1 $outer [expr {$y + $up * ($half - 0.2)}] $inner [expr {$gate + $up * 0.08}]
}

# Run a contact to a rail in Metal1
proc to_rail {x y rail} { rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $rail }

# Join a contact, anywhere from y1 to y2, to the track of its net
proc link {band net x y1 y2} {
    global tracks
    lassign $tracks($band/$net) y xs
    set at [expr {min(max($y, min($y1, $y2)), max($y1, $y2))}]
    via1 $x $at
    via2 $x $y
    if {abs($at - $y) > 0.01} { stub $net $x $at $y }
    if {abs($at - $y) < 0.45} {
        # Stretch short Metal2 to its minimum area
        set centre [expr {($at + $y) / 2.0}]
        rect m2 [expr {$x - 0.1}] [expr {$centre - 0.375}] [expr {$x + 0.1}] [expr {$centre + 0.375}]
    }
    set tracks($band/$net) [list $y [concat $xs $x]]
}

# Stack Via2 and Via3, the Metal3 between them stretched sideways to its minimum area
proc up_to_m4 {x y {from -0.4}} {
    via2 $x $y
    rect m3 [expr {$x + $from}] [expr {$y - 0.1}] [expr {$x + $from + 0.8}] [expr {$y + 0.1}]
    via3 $x $y
}

# Stack Via4 on Via3, the Metal4 between them stretched upright to its minimum area
proc up_to_m5 {x y} {
    rect m4 [expr {$x - 0.1}] [expr {$y - 0.375}] [expr {$x + 0.1}] [expr {$y + 0.375}]
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m5 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Stack Via1 on a gate contact, the Metal2 stretched upright to its minimum area
proc gate_via {x y} {
    via1 $x $y
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.375}] [expr {$x + 0.1}] [expr {$y + 0.375}]
}

# Give nets their tracks, one level per entry
proc assign {band ys entries} {
    global tracks
    foreach y $ys entry $entries {
        foreach net $entry { set tracks($band/$net) [list [snap $y] {}] }
    }
}

# Draw a tap rail
proc tap {type x1 x2 y} {
    set implant [expr {$type eq "n" ? "nsd" : "psd"}]
    set contact [expr {$type eq "n" ? "nsc" : "psc"}]
    rect $implant $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
    rect m1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

# Place the power-down devices of a stage-1 node by its column. The n device sits in the band under
# the pair, on the spine, its source led to the source of the cross-coupled load. The p device stands
# on end in the pair row gap on the left, its drain tied across to the pair drain. HOLD and RUN leave
# on Metal5, stacked over the gates, so that they cross the ring tracks rather than run beside them.
proc power_down {c side x pair_y cross_y cross_source sign} {
    global ring_pd_n38 ring_pd_n40 ring_pd_p39 ring_pd_p41 ring_column control
    set band_y [expr {$pair_y - $sign * 2.07}]
    set cross_end [expr {$cross_y + $sign * 0.63}]
    set load [expr {$side eq "n" ? "m38" : "m40"}]
    lassign [put v${c}_$load n [set ring_pd_n[string range $load 1 end]] $x $band_y up] drain source gate half
    via1 $x [expr {$band_y - $sign * 0.1}]
    rect m1 [expr {$x - 0.13}] [expr {$band_y - $sign * 0.35}] [expr {$x + 0.13}] [expr {$band_y + $sign * 0.08}]
    rect m1 [expr {$source - 0.13}] [expr {$band_y - 0.08}] [expr {$cross_source + 0.13}] [expr {$band_y + 0.08}]
    via1 $cross_source $band_y
    stub VSS $cross_source $band_y $cross_end
    via1 $cross_source $cross_end
    if {$load eq "m38"} {
        set stack_x [expr {$x + 0.45}]
        set stack_y [expr {$gate + 0.07}]
        gate_via $stack_x $stack_y
        up_to_m4 $stack_x $stack_y -0.8
        up_to_m5 $stack_x $stack_y
        dict set control hold_$c [list $stack_x $stack_y [expr {$c eq "a" ? 0.0 : -0.6}]]
    } else {
        tie $source $drain $gate $half $band_y
    }

    # Stand the p device on end, drain down
    set pass [expr {$side eq "n" ? "m41" : "m39"}]
    set pad_x [expr {$x - $ring_column + 1.7}]
    set pad_y [expr {$pair_y - 0.19}]
    lassign [stand v${c}_$pass [set ring_pd_p[string range $pass 1 end]] $pad_x $pad_y -1] drain source gate half
    rect m1 [expr {$pad_x - 0.08}] [expr {$drain - 0.08}] [expr {$x + 0.13}] [expr {$drain + 0.08}]
    rect m1 [expr {$pad_x - 0.08}] $source [expr {$pad_x + 0.08}] [expr {$source + 0.45}]
    link tail t1_$c $pad_x [expr {$source + 0.3}] [expr {$source + 0.3}]
    set post [expr {$x - $ring_column + 0.95}]
    rect m1 [expr {$post - 0.13}] [expr {$pad_y - 0.08}] $gate [expr {$pad_y + 0.08}]
    if {$pass eq "m41"} {
        # Tie the gate to the rail round the left of the device
        rect m1 [expr {$post - 0.08}] [expr {$pad_y - 0.08}] [expr {$post + 0.08}] [expr {$pair_y + 2.36}]
    } else {
        gate_via $post $pad_y
        up_to_m4 $post $pad_y
        up_to_m5 $post $pad_y
        dict set control run_$c [list $post $pad_y [expr {$c eq "a" ? 0.6 : 0.0}]]
    }
}

# Set the ring floor plan. Stages 1 and 2 form the upper half and stages 4 and 3 the lower half,
# mirrored about the middle, so that every stage hands on to a neighbour. Each half has rows of
# mirrors, pairs, cross-coupled loads and diode loads, four columns to a stage and a dummy column
# at each end. In each column the drains of pair, cross-coupled load and diode load are the same
# node and share one Metal2 spine. The orders keep the stages A B B A, swapped from stage to stage,
# and put each node of stages 2 and 4 one column beside the pair that it drives in the other half.
set orders [dict create 1 {a n b n b p a p} 2 {b p a p a n b n} 3 {a n b n b p a p} 4 {b n a n a p b p}]
set halves {top {1 2} bottom {4 3}}
set within [dict create top 1 bottom 3]
proc column {i} { global ring_column; return [expr {8.5 + $i * $ring_column}] }
set mirror_l [lindex $ring_mirror 1]

# Set heights from the middle line: diode, rail, cross-coupled load and pair contacts, tracks, mirrors
set rise [dict create diode 3.07]
dict set rise rail [expr {[dict get $rise diode] + 2.73}]
dict set rise cross [expr {[dict get $rise rail] + $rail_gap}]
dict set rise pair [expr {[dict get $rise cross] + $ring_gap}]
set tail_levels [dict create top {{t1_a t2_a} {t1_b t2_b}} bottom {{t4_a t3_a} {t4_b t3_b}}]
set mirror_slots [dict create \
    top {{} {a t1} {b t1} {a d} {b d} {b t2} {a t2} {}} \
    bottom {{} {a t4} {b t4} {b d} {a d} {b t3} {a t3} {}}]
dict set rise mirror [expr {[dict get $rise pair] + $tail_gap + [llength [dict get $tail_levels top]] * $ring_pitch \
    + 0.2 + $mirror_l / 2.0 + 0.19}]
set middle [expr {-[dict get $rise mirror] - $mirror_l / 2.0 - 1.7}]

# Cross the middle on two Metal4 levels, the order chosen so that no rise meets another crossing
set jog_y [list [expr {$middle + 0.45}] [expr {$middle - 0.45}]]
set jog_level [dict create OUTN_A 0 OUTP_B 0 n2_a 0 p2_b 0 OUTN_B 1 OUTP_A 1 n2_b 1 p2_a 1]

set targets [dict create]
set sources [dict create]
set control [dict create]
foreach {half stages} $halves {
    set sign [expr {$half eq "top" ? 1 : -1}]
    set face_middle [expr {$sign > 0 ? "down" : "up"}]
    set face_out [expr {$sign > 0 ? "up" : "down"}]
    foreach name {pair cross diode rail mirror} { set ${name}_y [expr {$middle + $sign * [dict get $rise $name]}] }
    set pair_rail [expr {$pair_y + $sign * 2.36}]
    set mirror_rail [expr {$mirror_y + $sign * ($mirror_l / 2.0 + 1.7)}]

    # Give the nodes handed on within this half their tracks, A nearer the pairs and apart from B
    set first [dict get $within $half]
    set ys {}
    foreach offset $hop_offsets { lappend ys [expr {$pair_y + $sign * $offset}] }
    assign ring $ys [list [node n $first a] [node p $first a] [node p $first b] [node n $first b]]

    # Give the cross-coupling tracks levels, the outer ring of each stage nearest the gates
    set ys {}
    foreach offset $link_offsets { lappend ys [expr {$cross_y + $sign * $offset}] }
    set entries {{} {} {} {}}
    foreach k $stages {
        set outer [lindex [dict get $orders $k] 0]
        set inner [expr {$outer eq "a" ? "b" : "a"}]
        foreach {c side} [list $outer n $outer p $inner p $inner n] index {0 1 2 3} {
            lset entries $index [concat [lindex $entries $index] [node $side $k $c]]
        }
    }
    assign link $ys $entries

    # Give the tails and mirror gates their tracks
    set ys {}
    set entries [dict get $tail_levels $half]
    for {set i 0} {$i < [llength $entries]} {incr i} { lappend ys [expr {$pair_y + $sign * ($tail_gap + $i * $ring_pitch)}] }
    assign tail $ys $entries
    foreach c {a b} step {2 -2} { assign mirror$half [expr {$mirror_y + $sign * $step}] iin_$c }

    # Place ring mirrors on end, tails over their stages, A B B A mirrored in the other half, a dummy at each end
    set slots [dict get $mirror_slots $half]
    set reach [expr {$mirror_l / 2.0 - 0.3}]
    set slot 0
    foreach entry $slots {
        lassign $entry c unit
        set x [snap [expr {([column 0] + [column 9]) / 2.0 + ($slot - ([llength $slots] - 1) / 2.0) * $mirror_pitch}]]
        set size [expr {$unit eq "d" ? [half $ring_mirror] : $ring_mirror}]
        set name [expr {$c eq "" ? "mirror_$half$slot" : ($unit eq "d" ? "v${c}_m1_$half" : "v${c}_$unit")}]
        lassign [stand $name $size $x $mirror_y [expr {-$sign}]] drain source gate half_length
        if {$c ne ""} { link mirror$half iin_$c $gate [expr {$mirror_y - $reach}] [expr {$mirror_y + $reach}] }
        if {$unit ne "" && $unit ne "d"} {
            # Join the drain midway between the tail joins of pairs (0.51) and power-down devices (1.7)
            set shift $ring_column
            foreach offset [list 1.105 [expr {1.105 - $ring_column / 2.0}]] {
                set try [expr {$offset - fmod($x - [column 0] + 10 * $ring_column, $ring_column)}]
                if {$try < -$ring_column / 2.0} { set try [expr {$try + $ring_column}] }
                if {abs($try) < abs($shift)} { set shift $try }
            }
            link tail ${unit}_$c [expr {$x + $shift}] $drain $drain
        }

        # Tie the gate round the corner to the drain of an input diode, and to both ends of a dummy
        set corners [expr {$c eq "" ? {source drain} : ($unit eq "d" ? {drain} : {})}]
        set edge [expr {$x + ($gate < $x ? -1 : 1) * ($half_length - 0.2)}]
        foreach end $corners {
            set strip [set $end]
            set way [expr {$strip > $mirror_y ? 1 : -1}]
            rect m1 [expr {$gate - 0.08 * ($gate < $x ? 1 : -1)}] [expr {$mirror_y + $way * ($mirror_l / 2.0 - 0.3)}] \
                $edge [expr {$strip + $way * 0.13}]
        }
        to_rail $x $source $mirror_rail
        if {$slot == 0} { set mirror_left [expr {$x - 1.8}] }
        set mirror_right [expr {$x + 1.8}]
        incr slot
    }
    tap n $mirror_left $mirror_right $mirror_rail

    # Place the dummy columns
    foreach i {0 9} {
        set x [column $i]
        foreach {name type size y face rail} [list pair p $ring_pair $pair_y $face_middle $pair_rail \
            cross n $ring_cross $cross_y $face_out $rail_y diode n $ring_diode $diode_y $face_middle $rail_y] {
            lassign [put ring_${name}_$half$i $type $size $x $y $face] drain source gate half_length
            tie $drain $source $gate $half_length $y 1
            foreach contact [list $drain $source] { to_rail $contact $y $rail }
        }
    }

    # Place the stages
    foreach k $stages block {0 1} {
        set order [dict get $orders $k]
        set previous [expr {$k == 1 ? 4 : $k - 1}]
        for {set i 0} {$i < 4} {incr i} {
            set x [column [expr {4 * $block + $i + 1}]]
            lassign [lrange $order [expr {2 * $i}] [expr {2 * $i + 1}]] c side
            set net [node $side $k $c]
            set gate_net [expr {$k == 1 ? [node $side 4 $c] : [node [other $side] $previous $c]}]

            # Pair, its gate led out one Metal2 pitch beyond the source
            lassign [put v${c}_pair$k$side p $ring_pair $x $pair_y $face_middle] drain source gate half_length
            set pair_end [expr {$pair_y - $sign * ($half_length - 0.15)}]
            set gate_x [expr {$source + 0.41}]
            set gate_y [expr {$gate - $sign * 0.07}]
            rect m1 [expr {($drain + $source) / 2.0 - 0.13}] [expr {$gate - 0.08}] [expr {$gate_x + 0.13}] [expr {$gate + 0.08}]
            set tail_end [expr {$pair_y + $sign * ($half_length - 0.15)}]
            link tail t${k}_$c $source $tail_end $tail_end
            if {[dict get $within $half] == $previous} {
                link ring $gate_net $gate_x $gate_y $gate_y
            } else {
                dict set targets $gate_net [list $gate_x $gate_y]
            }

            # Cross-coupled load, drain on this node and gate on the other node of the ring
            lassign [put v${c}_load$k${side}x n $ring_cross $x $cross_y $face_out] drain cross_source cross_gate half_length
            set cross_range [list [expr {$cross_y - $half_length + 0.15}] [expr {$cross_y + $half_length - 0.15}]]
            set link_y [expr {$cross_gate + $sign * 0.07}]
            link link [node [other $side] $k $c] [expr {$cross_source - 0.48}] $link_y $link_y
            to_rail $cross_source $cross_y $rail_y

            # Diode load
            lassign [put v${c}_load$k${side}d n $ring_diode $x $diode_y $face_middle] drain source diode_gate half_length
            tie $drain $source $diode_gate $half_length $diode_y
            to_rail $source $diode_y $rail_y
            set diode_end [expr {$diode_y + $sign * ($half_length - 0.15)}]

            # Run the spine from the pair drain, or its track over the pair, to the diode drain or on to the middle
            set link_level [lindex $tracks(link/$net) 0]
            set ends [list $pair_end $diode_end $link_level]
            if {[info exists tracks(ring/$net)]} { lappend ends [lindex $tracks(ring/$net) 0] }
            if {[dict exists $jog_level $net]} {
                set jog [lindex $jog_y [dict get $jog_level $net]]
                lappend ends $jog
                dict set sources $net [list $x $jog]
            }
            stub $net $x [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
            set cross_at [expr {min(max($link_level, [lindex $cross_range 0]), [lindex $cross_range 1])}]
            foreach contact [list $pair_end $diode_end $cross_at] { via1 $x $contact }
            foreach band {ring link} {
                if {![info exists tracks($band/$net)]} { continue }
                lassign $tracks($band/$net) level xs
                via2 $x $level
                set tracks($band/$net) [list $level [concat $xs $x]]
            }
            if {$k == 4} { set port_spot($net) [list $x $cross_y] }
            if {$k == 1} { power_down $c $side $x $pair_y $cross_y $cross_source $sign }
        }
    }

    # Draw the rails, taps and the well over mirrors and pairs
    set left [expr {[column 0] - 0.9}]
    set right [expr {[column 9] + 3.0}]
    tap n $left [expr {[column 9] + 1.0}] $pair_rail
    tap p $left $right $rail_y
    rect nwell [expr {min($left, $mirror_left) - 1.25}] [expr {$pair_y - $sign * 1.31}] \
        [expr {max($right, $mirror_right) + 1.25}] [expr {$mirror_rail + $sign * 0.55}]
    set levels(mirror_$half) [dict create rail $mirror_rail end $mirror_right wells [list [list VDD $mirror_left $mirror_right]]]
    set levels(pairs_$half) [dict create rail $pair_rail end $right wells [list [list VDD $left $right]]]
    set levels(loads_$half) [dict create rail $rail_y end $right wells [list [list VSS $left $right]]]
}
set y [expr {$mirror_rail - 0.9}]

# Take HOLD and RUN from their power-down devices on Metal5 to their risers left of the rows
set riser_x [dict create hold_a -1.6 run_a -2.2 run_b -2.8 hold_b -3.4]
dict for {net stack} $control {
    lassign $stack stack_x stack_y step
    set level [expr {$stack_y + $step}]
    set left [dict get $riser_x $net]
    rect m5 [expr {$stack_x - 0.1}] [expr {min($stack_y, $level) - 0.1}] [expr {$stack_x + 0.1}] [expr {max($stack_y, $level) + 0.1}]
    hwire m5 $level $left $stack_x
    up_to_m5 $left $level
    set tracks(pd/$net) [list $level [list $left]]
}

# Hand stages 2 and 4 on to the other half: up from the spine to Metal4 in the middle, across, and on to the pair gate
dict for {net source} $sources {
    lassign $source x1 y1
    lassign [dict get $targets $net] x2 y2
    up_to_m4 $x1 $y1
    set way [expr {$x2 > $x1 ? 0.1 : -0.1}]
    hwire m4 $y1 $x1 [expr {$x2 + $way}]
    vwire m4 $x2 [expr {$y1 + ($y2 > $y1 ? -0.1 : 0.1)}] $y2
    gate_via $x2 $y2
    up_to_m4 $x2 $y2 0.0
}

# Lengthen the cross-coupling track of each inner-ring node, at the outer end of its stage, by half
# of what the outer ring has more. This balances the two rings node by node in the extraction, because
# the inner ring already lies on the farther levels.
set centre [expr {([column 0] + [column 9]) / 2.0}]
foreach k {1 2 3 4} {
    foreach side {n p} {
        set spans {}
        foreach c {a b} {
            set xs [lindex $tracks(link/[node $side $k $c]) 1]
            lappend spans [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
        }
        set extra [expr {[lindex $spans 0] - [lindex $spans 1]}]
        set net [node $side $k [expr {$extra > 0 ? "b" : "a"}]]
        lassign $tracks(link/$net) level xs
        set low [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        set end [expr {($low + $high) / 2.0 < $centre ? $low - 0.5 * abs($extra) : $high + 0.5 * abs($extra)}]
        set tracks(link/$net) [list $level [concat $xs $end]]
    }
}

# Make each tail track of ring A as long as its twin of ring B
foreach key [array names tracks tail/*_a] {
    set twin [string range $key 0 end-1]b
    lassign $tracks($key) level xs
    lassign $tracks($twin) level_twin xs_twin
    set ends [list [tcl::mathfunc::min {*}$xs {*}$xs_twin] [tcl::mathfunc::max {*}$xs {*}$xs_twin]]
    set tracks($key) [list $level [concat $xs $ends]]
    set tracks($twin) [list $level_twin [concat $xs_twin $ends]]
}
set pitch $track_pitch

# Keep a channel for the capacitor and resistor nets
set band_nets {fb_a a_a hold_a hold_b a_b fb_b}
set track_rows(band/sd) $band_nets
set levels(band) [dict create rail [expr {$y + 0.3}] end 0.0 wells {} pitch $pitch]
set band_top $y
set y [expr {$y - 0.3 - [llength $band_nets] * $pitch - 0.5}]
set band_bottom $y

# Place transconductor bias mirrors
set y [row gmbias p $y [list \
    [list ga_m3 $gm_mirror_p pb_a pb_a VDD] [list ga_m4 $gm_mirror_p tail_a pb_a VDD] \
    [list ga_m5 $gm_bias_p gate_a pb_a VDD] [list gb_m5 $gm_bias_p gate_b pb_b VDD] \
    [list gb_m4 $gm_mirror_p tail_b pb_b VDD] [list gb_m3 $gm_mirror_p pb_b pb_b VDD]] \
    {pb_a pb_b} {pb_a tail_a gate_a gate_b tail_b pb_b}]

# Place input pairs, split and A B B A, in wells on their own tails
set pair [half $gm_pair]
set y [row gmpair p $y [list \
    {well tail_a} [list gpair_left $pair tail_a tail_a tail_a around] \
    [list ga_m6_1 $pair ad_a fb_a tail_a] [list ga_m7_1 $pair a_a vin_a tail_a] \
    {gap 3.4} {well tail_b} \
    [list gb_m6_1 $pair ad_b fb_b tail_b] [list gb_m7_1 $pair a_b vin_b tail_b] \
    [list gb_m7_2 $pair a_b vin_b tail_b] [list gb_m6_2 $pair ad_b fb_b tail_b] \
    {gap 3.4} {well tail_a} \
    [list ga_m7_2 $pair a_a vin_a tail_a] [list ga_m6_2 $pair ad_a fb_a tail_a] \
    [list gpair_right $pair tail_a tail_a tail_a around]] \
    {fb_a vin_a {} vin_b fb_b} {ad_a a_a tail_a tail_b a_b ad_b}]
foreach segment [dict get $levels(gmpair) wells] {
    lassign $segment net x1 x2
    rail_tap gmpair [expr {$x1 < 1.0 ? $x2 + 0.5 : $x1 - 0.5}]
}

# Place input pair loads, split and A B B A
set load [half $gm_load]
set y [row gmload n $y [list \
    [list gload_left $load VSS VSS VSS around] \
    [list ga_m8_1 $load ad_a ad_a VSS] [list ga_m9_1 $load a_a ad_a VSS] \
    [list gb_m8_1 $load ad_b ad_b VSS] [list gb_m9_1 $load a_b ad_b VSS] \
    [list gb_m9_2 $load a_b ad_b VSS] [list gb_m8_2 $load ad_b ad_b VSS] \
    [list ga_m9_2 $load a_a ad_a VSS] [list ga_m8_2 $load ad_a ad_a VSS] \
    [list gload_right $load VSS VSS VSS around]] \
    {ad_a {} ad_b} {ad_a a_a {} a_b ad_b}]

# Place pass devices, split and A B B A, then second stages and current inputs
set pass [half $gm_pass]
set y [row gmout n $y [list \
    [list gout_left $pass VSS VSS VSS around] \
    [list ga_m11_1 $pass iin_a gate_a fb_a] [list gb_m11_1 $pass iin_b gate_b fb_b] \
    [list gb_m11_2 $pass iin_b gate_b fb_b] [list ga_m11_2 $pass iin_a gate_a fb_a] \
    [list gout_right $pass VSS VSS VSS aroundR] {gap 0.9} \
    [list ga_m10 $gm_second gate_a a_a VSS] [list gb_m10 $gm_second gate_b a_b VSS] \
    [list ga_m1 $gm_mirror_n IB_A IB_A VSS] [list ga_m2 $gm_mirror_n pb_a IB_A VSS] \
    [list gb_m2 $gm_mirror_n pb_b IB_B VSS] [list gb_m1 $gm_mirror_n IB_B IB_B VSS]] \
    {gate_a a_a IB_A IB_B a_b gate_b} {iin_a fb_a gate_a IB_A pb_a pb_b IB_B gate_b fb_b iin_b}]
set y [expr {$y - 1.0}]

# Place power-down and swap devices, p side
set devices {}
foreach c {a b} {
    lappend devices [list g${c}_m12 $gm_pd_p12 pb_$c PD_N VDD] [list g${c}_m15 $gm_pd_p15 pdb_$c PD_N VDD]
    lappend devices [list v${c}_m30 $ring_pd_p30 iin_$c PD_N VDD] [list v${c}_m31 $ring_pd_p31 hold_$c PD_N VDD]
    lappend devices [list v${c}_m34 $ring_pd_p34 run_$c hold_$c VDD]
}
lappend devices [list s_mpi $swap_inv swap_n SWAP VDD] \
    [list s_mp1 $swap_gate vin_a SWAP VPTAT] [list s_mp4 $swap_gate vin_a swap_n VREF] \
    [list s_mp2 $swap_gate vin_b SWAP VREF] [list s_mp3 $swap_gate vin_b swap_n VPTAT]
set y [row pdp p $y $devices {PD_N hold_a hold_b SWAP swap_n} \
    {pb_a pdb_a iin_a hold_a run_a pb_b pdb_b iin_b hold_b run_b swap_n vin_a vin_b VPTAT VREF}]

# Place power-down and swap devices, n side
set devices {}
foreach c {a b} {
    set C [string toupper $c]
    lappend devices [list g${c}_m13 $gm_pd_n13 IB_$C pdb_$c VSS] [list g${c}_m14 $gm_pd_n14 gate_$c pdb_$c VSS]
    lappend devices [list g${c}_m16 $gm_pd_n16 pdb_$c PD_N VSS] [list v${c}_m35 $ring_pd_n35 run_$c hold_$c VSS]
    lappend devices [list v${c}_m36 $ring_pd_n36 iin_$c PD_N sink_$c] [list v${c}_m37 $ring_pd_n37 sink_$c hold_$c VSS]
}
lappend devices [list s_mni $swap_inv swap_n SWAP VSS] \
    [list s_mn1 $swap_gate VPTAT swap_n vin_a] [list s_mn4 $swap_gate VREF SWAP vin_a] \
    [list s_mn2 $swap_gate VREF swap_n vin_b] [list s_mn3 $swap_gate VPTAT SWAP vin_b]
set y [row pdn n $y $devices {pdb_a pdb_b PD_N hold_a hold_b SWAP swap_n} \
    {IB_A gate_a pdb_a run_a iin_a sink_a IB_B gate_b pdb_b run_b iin_b sink_b swap_n VPTAT VREF vin_a vin_b}]

# Place wake-up hold devices
foreach c {a b} {
    set y [row hold$c n $y [list [list v${c}_m32 $ring_hold hold_$c PD_N holds_$c] \
        [list v${c}_m33 $ring_hold holds_$c PD_N VSS]] {PD_N} [list hold_$c holds_$c]]
}
set rows_bottom $y

# Join ring nets to the power-down rows, left of the rows
set x -1.0
foreach net {iin_a hold_a run_a run_b hold_b iin_b} {
    riser $net $x
    set x [expr {$x - 0.6}]
}

# Join transconductor, power-down and swap nets
foreach c {a b} {
    set C [string toupper $c]
    riser pb_$c [pin_x g${c}_m3.D0]
    riser tail_$c [pin_x g${c}_m4.D0]
    riser gate_$c [pin_x g${c}_m5.D0]
    riser ad_$c [pin_x g${c}_m8_1.G]
    riser a_$c [pin_x g${c}_m9_1.D0]
    riser fb_$c [pin_x g${c}_m11_1.S1]
    riser vin_$c [pin_x g${c}_m7_1.G]
    riser IB_$C [pin_x g${c}_m1.G]
    riser pdb_$c [pin_x g${c}_m16.D0]
}
riser PD_N [pin_x va_m32.G]
riser SWAP [pin_x s_mpi.G]
riser swap_n [pin_x s_mni.D0]
riser VPTAT [pin_x s_mn1.D0]
riser VREF [pin_x s_mn2.D0]

# Set the straps beside the rows
set right 0.0
foreach name [array names levels] { set right [expr {max($right, [dict get $levels($name) end])}] }
set vss_x -6.5
set vdd_x [expr {$right + 4.0}]

# Draw the transconductor resistors: one row of segments, A B B A, a dummy at each end
puts "zr_pair: drawing resistors and capacitors"
lassign $gm_res w l
set segments 34
set params [sg13g2::rppd_check [dict merge [sg13g2::rppd_defaults] [list w $w l $l nx $segments guard 1 bar 0 vias 0]]]
cellname create rppd_bank
pushstack rppd_bank
sg13g2::rppd_draw $params
property library sg13g2
property gencell rppd
property parameters $params
popstack
load rppd_bank
select top cell
lassign [box values] bank_x1 bank_y1 bank_x2 bank_y2
for {set i 0} {$i < $segments} {incr i} {
    findlabel R1_$i
    lassign [box values] segment_at($i) upper
    findlabel R2_$i
    set lower [lindex [box values] 1]
}
load $top
set bank_x [expr {$vss_x - 2.5 - $bank_x2}]
set bank_y [expr {$band_bottom - 0.5 - $bank_y2}]
box position ${bank_x}um ${bank_y}um
getcell rppd_bank child 0 0 parent [snap $bank_x]um [snap $bank_y]um
identify xres
set upper [expr {$bank_y + $upper}]
set lower [expr {$bank_y + $lower}]
proc segment_x {i} { global bank_x segment_at; return [expr {$bank_x + $segment_at($i)}] }
proc strap {i j y} {
    rect m1 [expr {[segment_x $i] - 0.13}] [expr {$y - 0.08}] [expr {[segment_x $j] + 0.13}] [expr {$y + 0.08}]
}
proc jump {i j y} {
    via1 [segment_x $i] $y
    via1 [segment_x $j] $y
    hwire m2 $y [expr {[segment_x $i] - 0.1}] [expr {[segment_x $j] + 0.1}]
}
for {set group 0} {$group < 8} {incr group} {
    set p [expr {4 * $group + 1}]
    # Join A, segments p and p+3, then on to the next group
    jump $p [expr {$p + 3}] $lower
    if {$group < 7} { strap [expr {$p + 3}] [expr {$p + 4}] $upper }
    # Join B, segments p+1 and p+2, then on to the next group
    strap [expr {$p + 1}] [expr {$p + 2}] $lower
    if {$group < 7} { jump [expr {$p + 2}] [expr {$p + 5}] $upper }
}

# Tie the chain ends and the dummies to the guard ring
set ring_top [expr {$bank_y + $bank_y2 - 0.46}]
set ring_bottom [expr {$bank_y + $bank_y1 + 0.46}]
foreach i [list 0 [expr {$segments - 1}] [expr {$segments - 2}] [expr {$segments - 3}]] {
    rect m1 [expr {[segment_x $i] - 0.13}] $upper [expr {[segment_x $i] + 0.13}] $ring_top
}
foreach i [list 0 [expr {$segments - 1}]] {
    rect m1 [expr {[segment_x $i] - 0.13}] $lower [expr {[segment_x $i] + 0.13}] $ring_bottom
}

# Take both feedback nodes up over the ring to the channel
foreach {i net} {1 fb_a 2 fb_b} {
    set x [segment_x $i]
    via1 $x $upper
    set y [track band sd $net $x]
    stub $net $x $upper $y
    via2 $x $y
}
set bank_right [expr {$bank_x + $bank_x2 - 0.45}]
set bank_range [list [expr {$bank_y + $bank_y1}] [expr {$bank_y + $bank_y2}]]

# Draw a capacitor: top plate through TopMetal1 to one side, bottom plate from a Metal5 tab on the other
proc capacitor {name size x y upper lower lead tab} {
    global top
    lassign $size w l
    set cell cap_cmim_[string map {. p} ${w}_$l]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        set params [sg13g2::cap_cmim_check [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $l]]]
        cellname create $cell
        pushstack $cell
        sg13g2::cap_cmim_draw $params
        property library sg13g2
        property gencell cap_cmim
        property parameters $params
        popstack
    }
    load $top
    box position ${x}um ${y}um
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify $name
    set side [expr {$lead > $x ? 1 : -1}]
    rect m6 $x [expr {$y - 0.82}] [expr {$lead + $side * 0.82}] [expr {$y + 0.82}]
    rect m5 [expr {$lead - 0.5}] [expr {$y - 0.5}] [expr {$lead + 0.5}] [expr {$y + 0.5}]
    rect via5 [expr {$lead - 0.31}] [expr {$y - 0.31}] [expr {$lead + 0.31}] [expr {$y + 0.31}]
    plate_via $upper $lead $y
    if {$lower ne "VSS"} {
        # Keep Via4 0.81 um from the MIM, which Magic's rules ask for
        set yb [expr {$y - 3.0}]
        rect m5 [expr {$x - $side * $w / 2.0}] [expr {$yb - 0.5}] [expr {$tab - $side * 0.4}] [expr {$yb + 0.5}]
        plate_via $lower $tab $yb
    }
}

# Join a plate down to the channel
proc plate_via {net x y} {
    global columns
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    set yb [track band sd $net $x]
    vwire m4 $x $y $yb
    via3 $x $yb
    lappend columns [list $net $x [expr {$yb - 0.15}] [expr {$y + 0.25}] 0.5]
}

# Place the hold capacitors on the VSS strap and the compensation capacitors beside them
set columns {}
lassign $ring_cap w l
set cap_x [expr {$vss_x - 2.0 - $w / 2.0}]
set hold_edge [expr {$cap_x - $w / 2.0 - 0.6}]
set gm_edge [expr {$hold_edge - 6.0}]
set gm_x [expr {$gm_edge - 0.6 - [lindex $gm_cap 0] / 2.0}]
set cap_y [expr {$band_top + 1.0 + 0.6 + $l / 2.0 + 15.0}]
set caps_top [expr {max($cap_y + $l / 2.0 + 0.6, 0.0)}]
foreach c {a b} step {0 1} {
    capacitor v${c}_c9 $ring_cap $cap_x $cap_y hold_$c VSS [expr {$hold_edge - 1.5 - $step}] {}
    rect m5 [expr {$vss_x - 1.5}] [expr {$cap_y - 3.3}] [expr {$vss_x - 0.2}] [expr {$cap_y + 3.3}]
    for {set k -3} {$k <= 3} {incr k} {
        rect via4 [expr {$vss_x - 0.6}] [expr {$cap_y + $k - 0.1}] [expr {$vss_x - 0.4}] [expr {$cap_y + $k + 0.1}]
    }
    capacitor g${c}_c1 $gm_cap $gm_x $cap_y fb_$c a_$c \
        [expr {$gm_x - [lindex $gm_cap 0] / 2.0 - 2.1 - $step}] [expr {$gm_edge + 0.9 + $step}]
    set cap_y [expr {$cap_y - 15.0}]
}

# Draw the wiring and the straps
set errors [finish [dict create VSS $vss_x VDD $vdd_x]]
if {$errors > 0} { error "zr_pair: $errors spacing problems between nets" }
vwire m4 $vss_x [expr {min($rows_bottom, [lindex $bank_range 0])}] $caps_top 2.0
vwire m4 $vdd_x $rows_bottom 0.0 2.0

# Label the ports on their metal
proc port_label {net x y {layer m4}} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $net c $layer
    port make
}
port_label VDD $vdd_x -0.2
port_label VSS $vss_x -0.2
foreach net {PD_N SWAP VPTAT VREF IB_A IB_B} {
    port_label $net {*}$port_spot($net)
}
foreach net {OUTP_A OUTN_A OUTP_B OUTN_B} {
    port_label $net {*}$port_spot($net) m2
}

# Write the GDS
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "zr_pair: %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
file mkdir [file dirname $gdsfile]
gds write $gdsfile
puts "zr_pair: wrote $gdsfile"
