# pulvid_core layout

# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/pulvid_core.tcl
# It writes build/layout/pulvid_core_magic.gds and build/layout/pulvid_core_units.txt.
# layout/extblock.py then adds the EXTBlock layer that Magic leaves off the rppd units.

set output build/layout
set top pulvid_core

# array, um: columns are 6 apart, and the switch geometry below is drawn for that pitch
set slot 9.0
set columns 16
set rows 16

# Logical row r is drawn in slot row_slot(r), slot 0 at the bottom.
# The order keeps every partial sum of (slot - 7.5) within 4 slots, the least that 16 whole rows allow,
# so a linear gradient along y leaves at most 4 x 16 units x one slot of string error (0.006 LSB at 1 %/mm).
# Each row still runs left to right when even and right to left when odd, which cancels x within a row.
set row_slot {8 3 12 11 5 2 13 10 6 1 15 0 14 9 7 4}

# offsets inside a slot
set tie_y 0.2
set nwell_y {2.6 5.4}
set ntap_y 4.7
set unit_y 6.2
set junction_y 7.2
set row_line_y {1.99 2.39}
set rowb_line_y {3.93 4.33}

# column switch band below the bottom dummy row
set band_y [expr {-$slot - 5.8}]
set bottom_y [expr {$band_y - 0.8}]
set top_y [expr {17 * $slot + 0.7}]

# side tracks and straps
# The links carry the string current, so their tracks are wide and every change of layer has six to nine cuts.
set track_width 1.6
set left_track_x -7.6
set right_track_x 103.6
set track_step 2.1
set left_vss {-25.0 -23.0}
set left_avdd {-28.0 -26.0}
set right_vss {121.0 123.0}
set right_avdd {124.0 126.0}
set right_edge 127.5
set left_edge -45.5


proc fmt {value} { return [format %.3f $value] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    label $name c $layer
}

# one cut of via1, via2 or via3 with its pads, centred on x y
proc via {layer x y} {
    rect $layer [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# one generated device, kept as a cell to be placed again
proc generate {device args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device generated {*}$args
    set def [instance list celldef generated]
    select cell generated
    delete
    return $def
}

# an instance with its bounding box at x y
proc place {def x y {orientation ""}} {
    box [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    getcell $def {*}$orientation
}


# open the cell
drc off
snap internal
file mkdir $output
cellname create $top
load $top -silent
select top cell

# generate the devices
set unit_def [generate rppd w 2 l 4 bar 0 guard 0 vias 0]
set nmos_def [generate sg13_hv_nmos w 0.6 l 0.45 nf 1 viasrc 0 viadrn 0 viagate 0 botc 0]
set pmos_def [generate sg13_hv_pmos w 0.6 l 0.45 nf 1 viasrc 0 viadrn 0 viagate 0 botc 0]


# x of a point of the column at x0, counted from the mirrored side when asked
proc column_x {x0 mirrored x} {
    expr {$mirrored ? $x0 + 6.0 - $x : $x0 + $x}
}

proc column_rect {layer x0 y0 mirrored x1 y1 x2 y2} {
    rect $layer [column_x $x0 $mirrored $x1] [expr {$y0 + $y1}] [column_x $x0 $mirrored $x2] [expr {$y0 + $y2}]
}

# one transmission gate in the column at x0, band at y0
# A (string side) is taken at the column's left edge, or its right edge when mirrored.
# B meets the column line at the column's centre.
proc transmission_gate {x0 y0 mirrored} {
    global nmos_def pmos_def

    # devices, both symmetric about their gates
    place $nmos_def [column_x $x0 $mirrored [expr {$mirrored ? 2.03 : 0.9}]] [expr {$y0 + 1.1}]
    place $pmos_def [column_x $x0 $mirrored [expr {$mirrored ? 3.77 : 1.4}]] [expr {$y0 + 2.6}]

    # A to the string stub
    column_rect metal1 $x0 $y0 $mirrored -0.15 1.35 1.18 1.81
    column_rect metal1 $x0 $y0 $mirrored -0.15 3.29 2.30 3.75
    via via1 [column_x $x0 $mirrored 0] [expr {$y0 + 1.58}]
    via via1 [column_x $x0 $mirrored 0] [expr {$y0 + 3.52}]

    # B to the column line
    column_rect metal1 $x0 $y0 $mirrored 1.75 1.35 3.145 1.81
    via via1 [column_x $x0 $mirrored 3.0] [expr {$y0 + 1.58}]
    via via1 [column_x $x0 $mirrored 3.0] [expr {$y0 + 3.52}]

    # NMOS gate up to metal3
    column_rect metal1 $x0 $y0 $mirrored 1.32 2.02 1.61 2.36
    via via1 [column_x $x0 $mirrored 1.465] [expr {$y0 + 2.19}]
    column_rect metal2 $x0 $y0 $mirrored 1.30 1.94 1.63 2.44
    via via2 [column_x $x0 $mirrored 1.465] [expr {$y0 + 2.19}]

    # PMOS gate up to metal3, its cut moved off the column line
    column_rect metal1 $x0 $y0 $mirrored 1.95 3.96 2.79 4.30
    via via1 [column_x $x0 $mirrored 2.095] [expr {$y0 + 4.145}]
    column_rect metal2 $x0 $y0 $mirrored 1.93 3.90 2.26 4.40
    via via2 [column_x $x0 $mirrored 2.095] [expr {$y0 + 4.145}]
}

# substrate tie strip and its VSS rail, slot base at y0
proc substrate_tie {y0} {
    global tie_y left_vss right_vss
    rect psd -5.0 [expr {$y0 + $tie_y}] 101.0 [expr {$y0 + $tie_y + 0.4}]
    rect psc -4.93 [expr {$y0 + $tie_y + 0.07}] 100.93 [expr {$y0 + $tie_y + 0.33}]
    rect metal1 [lindex $left_vss 0] [expr {$y0 + $tie_y - 0.1}] [lindex $right_vss 1] [expr {$y0 + $tie_y + 0.5}]
}

# NWell strip with its tie and AVDD rail, slot base at y0
proc well_tie {y0} {
    global nwell_y ntap_y left_avdd right_avdd
    rect nwell -5.0 [expr {$y0 + [lindex $nwell_y 0]}] 101.0 [expr {$y0 + [lindex $nwell_y 1]}]
    rect nsd -4.5 [expr {$y0 + $ntap_y}] 100.5 [expr {$y0 + $ntap_y + 0.4}]
    rect nsc -4.43 [expr {$y0 + $ntap_y + 0.07}] 100.43 [expr {$y0 + $ntap_y + 0.33}]
    rect metal1 [lindex $left_avdd 0] [expr {$y0 + $ntap_y - 0.1}] [lindex $right_avdd 1] [expr {$y0 + $ntap_y + 0.5}]
}

# a dummy unit in column p, both ends tied to the VSS rail of the slot above, so LVS drops it as shorted
proc dummy {p y0} {
    global unit_def unit_y slot tie_y
    set x0 [expr {6.0 * $p}]
    place $unit_def [expr {$x0 + 0.57}] [expr {$y0 + $unit_y}] 90
    foreach head {0.64 5.20} {
        rect metal1 [expr {$x0 + $head}] [expr {$y0 + $unit_y + 0.02}] [expr {$x0 + $head + 0.16}] [expr {$y0 + $slot + $tie_y}]
    }
}

# a row-end node carried on metal3 from the end pad of the slot's row out to x
proc row_end {x_end y0 x} {
    global junction_y
    set y [expr {$y0 + $junction_y}]
    set inner [expr {$x_end < 48.0 ? 0.8 : -0.8}]
    set outer [expr {$x_end < 48.0 ? -0.3 : 0.3}]
    rect via1 [expr {$x_end + $outer + ($inner > 0 ? 0.05 : -0.05)}] [expr {$y - 0.75}] [expr {$x_end + $inner - ($inner > 0 ? 0.05 : -0.05)}] [expr {$y + 0.75}]
    rect metal2 [expr {$x_end + $outer}] [expr {$y - 0.8}] [expr {$x_end + $inner}] [expr {$y + 0.8}]
    rect via2 [expr {$x_end + $outer + ($inner > 0 ? 0.05 : -0.05)}] [expr {$y - 0.75}] [expr {$x_end + $inner - ($inner > 0 ? 0.05 : -0.05)}] [expr {$y + 0.75}]
    rect metal3 [expr {$x_end + $inner}] [expr {$y - 0.8}] $x [expr {$y + 0.8}]
}

# a link track's end, under the metal3 of a row end
proc track_end {x y} {
    global track_width
    set half [expr {$track_width / 2.0}]
    rect via2 [expr {$x - $half + 0.05}] [expr {$y - $half + 0.05}] [expr {$x + $half - 0.05}] [expr {$y + $half - 0.05}]
}


# string rows
set units [open $output/${top}_units.txt w]
puts $units "unit x_um y_um"
set placed {}
for {set r 0} {$r < $rows} {incr r} {
    set y0 [expr {[lindex $row_slot $r] * $slot}]
    set mirrored [expr {$r % 2}]

    # units in one orientation, with their centres for the gradient check
    for {set p 0} {$p < $columns} {incr p} {
        place $unit_def [expr {6.0 * $p + 0.57}] [expr {$y0 + $unit_y}] 90
        set c [expr {$mirrored ? $columns - 1 - $p : $p}]
        dict set placed [expr {$columns * $r + $c}] [list [expr {6.0 * $p + 3.0}] [expr {$y0 + $unit_y + 1.0}]]
    }
    dummy -1 $y0
    dummy $columns $y0

    # junctions between units, the two row ends as pads
    for {set q 1} {$q < $columns} {incr q} {
        rect metal1 [expr {6.0 * $q - 0.8}] [expr {$y0 + $unit_y + 0.02}] [expr {6.0 * $q + 0.8}] [expr {$y0 + $unit_y + 1.98}]
    }
    rect metal1 -0.3 [expr {$y0 + $unit_y + 0.02}] 0.8 [expr {$y0 + $unit_y + 1.98}]
    rect metal1 95.2 [expr {$y0 + $unit_y + 0.02}] 96.3 [expr {$y0 + $unit_y + 1.98}]
    for {set q 0} {$q <= $columns} {incr q} {
        via via1 [expr {6.0 * $q}] [expr {$y0 + $junction_y}]
    }

    # row switches, each fed from the junction on its own side by a metal2 stub
    for {set p 0} {$p < $columns} {incr p} {
        transmission_gate [expr {6.0 * $p}] $y0 $mirrored
        set q [expr {$mirrored ? $p + 1 : $p}]
        rect metal2 [expr {6.0 * $q - 0.15}] [expr {$y0 + 1.35}] [expr {6.0 * $q + 0.15}] [expr {$y0 + $junction_y + 0.25}]
    }

    # gate lines out to the right edge
    rect metal3 1.0 [expr {$y0 + [lindex $row_line_y 0]}] $right_edge [expr {$y0 + [lindex $row_line_y 1]}]
    rect metal3 1.0 [expr {$y0 + [lindex $rowb_line_y 0]}] $right_edge [expr {$y0 + [lindex $rowb_line_y 1]}]
    pin ROW$r metal3 [expr {$right_edge - 0.5}] [expr {$y0 + [lindex $row_line_y 0]}] $right_edge [expr {$y0 + [lindex $row_line_y 1]}]
    pin ROWB$r metal3 [expr {$right_edge - 0.5}] [expr {$y0 + [lindex $rowb_line_y 0]}] $right_edge [expr {$y0 + [lindex $rowb_line_y 1]}]

    substrate_tie $y0
    well_tie $y0
}
for {set k 0} {$k < $rows * $columns} {incr k} {
    puts $units "$k [format %.3f [lindex [dict get $placed $k] 0]] [format %.3f [lindex [dict get $placed $k] 1]]"
}
close $units

# dummy rows below and above, and the tie strip that closes the top
foreach y0 [list [expr {-$slot}] [expr {16 * $slot}]] {
    for {set p -1} {$p <= $columns} {incr p} {
        dummy $p $y0
    }
    substrate_tie $y0
}
substrate_tie [expr {17 * $slot}]

# column lines over every slot, down to the column switches
for {set p 0} {$p < $columns} {incr p} {
    rect metal2 [expr {6.0 * $p + 2.85}] [expr {$band_y + 1.35}] [expr {6.0 * $p + 3.15}] [expr {16 * $slot + $unit_y + 2.2}]
}


# row links
# Even rows end on the right and odd rows on the left, so the link from row r to r + 1 runs on the right
# for even r and on the left for odd r. Links share a track only where their spans do not overlap.
proc tracks {links} {
    set ends {}
    set assigned {}
    foreach link [lsort -command {apply {{a b} { expr {[lindex $a 1] < [lindex $b 1] ? -1 : 1} }}} $links] {
        lassign $link r low high
        set track 0
        while {[llength $ends] > $track && [lindex $ends $track] >= $low} { incr track }
        if {$track < [llength $ends]} { lset ends $track $high } else { lappend ends $high }
        lappend assigned [list $r $low $high $track]
    }
    return $assigned
}

set left_links {}
set right_links {}
for {set r 0} {$r < $rows - 1} {incr r} {
    set a [lindex $row_slot $r]
    set b [lindex $row_slot [expr {$r + 1}]]
    set link [list $r [expr {min($a, $b)}] [expr {max($a, $b)}]]
    if {$r % 2} { lappend left_links $link } else { lappend right_links $link }
}
foreach {side links x_end x_first step} [list left $left_links 0.0 $left_track_x -$track_step right $right_links 96.0 $right_track_x $track_step] {
    foreach link [tracks $links] {
        lassign $link r low high track
        set x [expr {$x_first + $step * $track}]
        foreach y0 [list [expr {$low * $slot}] [expr {$high * $slot}]] {
            row_end $x_end $y0 [expr {$x + ($side eq "left" ? -1.0 : 1.0) * $track_width / 2.0}]
            track_end $x [expr {$y0 + $junction_y}]
        }
        rect metal2 [expr {$x - $track_width / 2.0}] [expr {$low * $slot + $junction_y - $track_width / 2.0}] \
            [expr {$x + $track_width / 2.0}] [expr {$high * $slot + $junction_y + $track_width / 2.0}]
    }
}


# column switches onto TAP
for {set p 0} {$p < $columns} {incr p} {
    set x0 [expr {6.0 * $p}]
    transmission_gate $x0 $band_y 0
    rect metal2 [expr {$x0 - 0.15}] [expr {$band_y + 1.35}] [expr {$x0 + 0.15}] [expr {$band_y + 3.75}]
    via via2 $x0 [expr {$band_y + 2.7}]
    via via3 $x0 [expr {$band_y + 2.7}]
    rect metal3 [expr {$x0 - 0.15}] [expr {$band_y + 2.45}] [expr {$x0 + 0.15}] [expr {$band_y + 2.95}]

    # gates down to the bottom edge
    rect metal3 [expr {$x0 + 1.315}] $bottom_y [expr {$x0 + 1.615}] [expr {$band_y + 2.44}]
    rect metal3 [expr {$x0 + 1.945}] $bottom_y [expr {$x0 + 2.245}] [expr {$band_y + 4.40}]
    pin COL$p metal3 [expr {$x0 + 1.315}] $bottom_y [expr {$x0 + 1.615}] [expr {$bottom_y + 0.5}]
    pin COLB$p metal3 [expr {$x0 + 1.945}] $bottom_y [expr {$x0 + 2.245}] [expr {$bottom_y + 0.5}]
}
rect metal4 -0.5 [expr {$band_y + 2.45}] $right_edge [expr {$band_y + 2.95}]
pin TAP metal4 [expr {$right_edge - 0.5}] [expr {$band_y + 2.45}] $right_edge [expr {$band_y + 2.95}]
substrate_tie $band_y
well_tie $band_y


# supply straps on both sides, joined by the rails of every slot
foreach range [list $left_vss $left_avdd $right_vss $right_avdd] {
    rect metal2 {*}[lrange $range 0 0] $band_y {*}[lrange $range 1 1] $top_y
}
proc strap_vias {x1 x2 y} {
    rect via1 [expr {$x1 + 0.1}] [expr {$y + 0.05}] [expr {$x2 - 0.1}] [expr {$y + 0.55}]
}
set rails [list $band_y]
for {set k -1} {$k <= 17} {incr k} { lappend rails [expr {$k * $slot}] }
foreach y0 $rails {
    foreach range [list $left_vss $right_vss] {
        strap_vias {*}$range [expr {$y0 + $tie_y - 0.1}]
    }
}
foreach y0 [concat [list $band_y] [lmap r [lsort -integer $row_slot] { expr {$r * $slot} }]] {
    foreach range [list $left_avdd $right_avdd] {
        strap_vias {*}$range [expr {$y0 + $ntap_y - 0.1}]
    }
}
pin VSS metal2 [lindex $left_vss 0] [expr {$top_y - 1.0}] [lindex $left_vss 1] $top_y
pin AVDD metal2 [lindex $left_avdd 0] [expr {$top_y - 1.0}] [lindex $left_avdd 1] $top_y


# cut switches
# Each is one NMOS with its drains on a metal2 bus below (the reference side), its sources on a metal2
# bus above (the string side) and its gate taken up to metal3 above the second drain finger. Neither has
# a PMOS, whose junctions at a reference pin would conduct into AVDD when AVDD is at 0 V.
proc cut_switch {y0 reference string_slot fingers gate} {
    global left_edge left_vss left_avdd slot
    set xn [expr {[lindex $left_avdd 0] - 14.8}]
    set x_bus [expr {$xn + 12.2}]
    set yn [expr {$y0 + 0.5}]

    place [generate sg13_hv_nmos w 6 l 0.45 nf $fingers viasrc 0 viadrn 0 viagate 0 conn_gates 1 botc 0] $xn $yn

    # fingers at 0.02 + 0.83 i from yn + 0.25, each 5.86 long, drains first
    for {set i 0} {$i <= $fingers} {incr i} {
        set x [expr {$xn + 0.02 + 0.83 * $i}]
        set y [expr {$yn + 0.25}]
        if {$i % 2} {
            rect via1 [expr {$x + 0.005}] [expr {$y + 0.8}] [expr {$x + 0.255}] [expr {$y + 5.80}]
            rect metal2 [expr {$x + 0.005}] [expr {$y + 0.75}] [expr {$x + 0.255}] [expr {$y0 + 10.2}]
        } else {
            rect via1 [expr {$x + 0.005}] [expr {$y + 0.06}] [expr {$x + 0.255}] [expr {$y + 5.0}]
            rect metal2 [expr {$x + 0.005}] [expr {$y0 - 0.5}] [expr {$x + 0.255}] [expr {$y + 5.05}]
        }
    }
    rect metal2 $left_edge [expr {$y0 - 1.1}] $x_bus [expr {$y0 - 0.5}]
    rect metal2 $xn [expr {$y0 + 8.6}] $x_bus [expr {$y0 + 10.2}]
    pin $reference metal2 $left_edge [expr {$y0 - 1.1}] [expr {$left_edge + 0.5}] [expr {$y0 - 0.5}]

    # string side out on metal3 to its row end
    rect via2 [expr {$x_bus - 0.95}] [expr {$y0 + 8.65}] [expr {$x_bus - 0.05}] [expr {$y0 + 10.15}]
    row_end 0.0 [expr {$string_slot * $slot}] [expr {$x_bus - 1.0}]

    # gate
    set x [expr {$xn + 1.81}]
    set y_bar [expr {$yn + 6.32}]
    set y [expr {$y_bar + 0.28}]
    rect metal1 [expr {$x - 0.145}] $y_bar [expr {$x + 0.145}] [expr {$y + 0.2}]
    via via1 $x $y
    rect metal2 [expr {$x - 0.165}] [expr {$y - 0.25}] [expr {$x + 0.165}] [expr {$y + 0.25}]
    via via2 $x $y
    if {$gate eq "AVDD"} {
        rect metal3 $x [expr {$y - 0.25}] [expr {[lindex $left_avdd 0] + 1.0}] [expr {$y + 0.25}]
        via via2 [expr {[lindex $left_avdd 0] + 1.0}] $y
    } else {
        rect metal3 $left_edge [expr {$y - 0.25}] $x [expr {$y + 0.25}]
        pin $gate metal3 $left_edge [expr {$y - 0.25}] [expr {$left_edge + 0.5}] [expr {$y + 0.25}]
    }

    # substrate tie left of the NMOS, to the VSS strap on metal3 below the drain bus
    rect psd [expr {$xn - 1.3}] [expr {$yn + 0.18}] [expr {$xn - 0.7}] [expr {$yn + 6.18}]
    rect psc [expr {$xn - 1.23}] [expr {$yn + 0.25}] [expr {$xn - 0.77}] [expr {$yn + 6.11}]
    rect metal1 [expr {$xn - 1.3}] [expr {$y0 - 2.2}] [expr {$xn - 0.7}] [expr {$yn + 6.18}]
    via via1 [expr {$xn - 1.0}] [expr {$y0 - 1.9}]
    via via2 [expr {$xn - 1.0}] [expr {$y0 - 1.9}]
    rect metal2 [expr {$xn - 1.165}] [expr {$y0 - 2.2}] [expr {$xn - 0.835}] [expr {$y0 - 1.6}]
    rect metal3 [expr {$xn - 1.3}] [expr {$y0 - 2.15}] [expr {[lindex $left_vss 0] + 1.0}] [expr {$y0 - 1.65}]
    via via2 [expr {[lindex $left_vss 0] + 1.0}] [expr {$y0 - 1.9}]
}

# The VREFH switch opens with EN. The VREFL one, half as wide, is held on by AVDD.
set top_cut_y [expr {[lindex $row_slot 15] * $slot + $junction_y - 9.4}]
cut_switch $top_cut_y VREFH [lindex $row_slot 15] 10 EN
cut_switch [expr {[lindex $row_slot 0] * $slot + $junction_y - 9.4}] VREFL [lindex $row_slot 0] 5 AVDD

# ENB stays a pin of the core, with nothing inside on it since the top cut switch lost its PMOS
rect metal3 $left_edge [expr {$top_cut_y + 7.75}] [expr {$left_edge + 2.0}] [expr {$top_cut_y + 8.25}]
pin ENB metal3 $left_edge [expr {$top_cut_y + 7.75}] [expr {$left_edge + 0.5}] [expr {$top_cut_y + 8.25}]


# write the GDS
select top cell
gds write $output/${top}_magic.gds
puts "pulvid_core: [expr {$rows * $columns}] units, [expr {$rows * $columns + $columns}] switches written to $output/${top}_magic.gds"
quit -noprompt
