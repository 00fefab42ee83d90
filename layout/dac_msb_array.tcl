set cell_width 12.0
set cell_bottom -5.0
set cell_top 9.8
set cell_height [expr {$cell_top - $cell_bottom}]
set strap_pitch 2.0
set strap_width 1.2

# device columns of the unit cell: name, x of the gate, w, l
set devices {
    source  1.965  9  1.35
    cascode 4.17   8  0.5
    swp     5.775  3  0.15
    swn     7.205  3  0.15
    cala    8.735  9  0.35
    calb    10.365 9  0.35
}

# m2 track heights in the cell; the source rail is m4 over the devices
array set track {
    CALB -2.2  OUTN -1.2  IREP -0.6  OUTP 1.2  CALA 2.2
    VBN 5.5  VBC 6.1  AVDD 6.7  AVSS 7.3
}
set pad_y 8.1
set tap_y 9.1
set rail_half 4.5

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square m1 $x $y 0.32
    square m2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square m2 $x $y 0.46
    square m3 $x $y 0.6
    square via2 $x $y 0.28
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

proc column {name} {
    foreach {device x w l} $::devices {
        if {$device eq $name} { return [list $x $w $l] }
    }
}

# sides of a device: the left one is the source, the right one the drain
proc left {name} {
    lassign [column $name] x w l
    return [expr {$x - $l / 2.0 - 0.145}]
}

proc right {name} {
    lassign [column $name] x w l
    return [expr {$x + $l / 2.0 + 0.145}]
}

proc gate {name} {
    return [lindex [column $name] 0]
}

# one cell for each device kind
foreach {kind w l} {dev_source 9 1.35 dev_cascode 8 0.5 dev_switch 3 0.15 dev_cal 9 0.35} {
    load $kind -silent
    box values 0 0 0 0
    set parameters [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters guard 0
    dict set parameters botc 0
    sky130::sky130_fd_pr__nfet_01v8_draw $parameters
}

# unit core: devices, local nodes, tracks, tap
load msb_core -silent
foreach {name kind} {source dev_source cascode dev_cascode swp dev_switch swn dev_switch cala dev_cal calb dev_cal} {
    # The generator centres the diffusion 0.155 um below the origin when only the top gate contact is drawn.
    place $kind [gate $name] 0.155
}

# source to cascode node on m1
rect m1 [expr {[right source] - 0.115}] -0.2 [expr {[left cascode] + 0.115}] 0.2

# common node of the switches on m2
rect m2 [expr {[right cascode] - 0.16}] -0.16 [expr {[left calb] + 0.16}] 0.16
foreach x [list [right cascode] [left swp] [left swn] [left cala] [left calb]] { via1 $x 0 }

# gate risers
foreach {name top} {source 7.5 cascode 7.5 swp 8.3 swn 8.3 cala 8.3 calb 8.3} {
    lassign [column $name] x w l
    rect m1 [expr {$x - 0.145}] [expr {$w / 2.0 + 0.16}] [expr {$x + 0.145}] $top
}

# switch gate pads, where the driver wiring lands
foreach name {swp swn cala calb} {
    via1 [gate $name] $pad_y
    via2 [gate $name] $pad_y
}

# tracks across the row
foreach {net y} [array get track] {
    rect m2 0 [expr {$y - 0.16}] $cell_width [expr {$y + 0.16}]
}

# substrate tap, tied to the AVSS track at both sides
rect psubdiff 0.2 [expr {$tap_y - 0.25}] [expr {$cell_width - 0.2}] [expr {$tap_y + 0.25}]
rect li 0.2 [expr {$tap_y - 0.25}] [expr {$cell_width - 0.2}] [expr {$tap_y + 0.25}]
rect m1 0.2 [expr {$tap_y - 0.25}] [expr {$cell_width - 0.2}] [expr {$tap_y + 0.25}]
rect psc 0.4 [expr {$tap_y - 0.085}] [expr {$cell_width - 0.4}] [expr {$tap_y + 0.085}]
rect mcon 0.4 [expr {$tap_y - 0.085}] [expr {$cell_width - 0.4}] [expr {$tap_y + 0.085}]
foreach x [list 0.4 [expr {$cell_width - 0.4}]] {
    rect m2 [expr {$x - 0.2}] [expr {$track(AVSS) - 0.16}] [expr {$x + 0.2}] [expr {$tap_y + 0.25}]
    via1 $x $tap_y
}

# source to the row rail: two via stacks up to m4
proc rail_stacks {} {
    set x2 [expr {[left source] + 0.115}]
    foreach {y1 y2} {2.6 4.3 -4.3 -2.6} {
        foreach layer {m1 m2 m3} { rect $layer 0.4 $y1 $x2 $y2 }
        foreach layer {via1 via2 via3} { rect $layer 0.5 [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}] }
        rect m4 0.4 $y1 $x2 $y2
    }
}

proc bias_taps {} {
    via1 [gate source] $::track(VBN)
    via1 [gate cascode] $::track(VBC)
}

# unit cell: switch drains on the output and calibration lines
proc unit_cell {name cala_net calb_net} {
    load $name -silent
    place msb_core 0 0
    rail_stacks
    bias_taps
    via1 [right swp] $::track(OUTP)
    via1 [right swn] $::track(OUTN)
    via1 [right cala] $::track($cala_net)
    via1 [right calb] $::track($calb_net)
}
unit_cell msb_unit CALA CALB

# replica: drains on IREP, SWP gate on AVDD, the other switch gates on AVSS
load msb_replica -silent
place msb_core 0 0
rail_stacks
bias_taps
foreach name {swp swn cala calb} { via1 [right $name] $track(IREP) }
via1 [gate swp] $track(AVDD)
foreach name {swn cala calb} { via1 [gate $name] $track(AVSS) }

# dummy: every terminal on AVSS, through li to the tap
load msb_dummy -silent
place msb_core 0 0
rect li 0.5 -0.1 [expr {[right calb] + 0.1}] 0.1
rect li 0.5 -0.1 0.8 [expr {$tap_y + 0.25}]
foreach name {source cascode swp swn cala calb} { via1 [gate $name] $track(AVSS) }

# grid in the schematic's order, row 0 at the bottom; "-" is a missing corner
set grid {
    {- R0 R1 32 14 R2 R3 -}
    {R4 18 0 12 24 4 22 R5}
    {R6 26 30 16 20 28 34 R7}
    {2 8 6 10 11 7 9 3}
    {R8 35 29 21 17 31 27 R9}
    {R10 23 5 25 13 1 19 R11}
    {- R12 R13 15 33 R14 R15 -}
}

proc cell_of {name} {
    if {[string match R* $name]} { return msb_replica }
    return msb_unit
}

# shared nets: m3 straps at both sides of the array, mirrored
set strap_nets {AVSS VBN VBC AVDD IREP OUTP OUTN CALA CALB}
set rows [llength $grid]
set columns [llength [lindex $grid 0]]
set grid_left [expr {-$cell_width}]
set grid_right [expr {($columns + 1) * $cell_width}]
set bottom [expr {-$cell_height + $cell_bottom}]
set top [expr {$rows * $cell_height + $cell_top}]
set outer [expr {[llength $strap_nets] * $strap_pitch + 0.6}]
set west [expr {$grid_left - $outer}]
set east [expr {$grid_right + $outer}]
foreach net $strap_nets {
    set offset [expr {1.0 + [lsearch $strap_nets $net] * $strap_pitch}]
    set strap($net) [list [expr {$grid_left - $offset}] [expr {$grid_right + $offset}]]
}

load dac_msb_array -silent

# cells of the grid and the dummy ring
for {set row -1} {$row <= $rows} {incr row} {
    for {set column -1} {$column <= $columns} {incr column} {
        set x [expr {$column * $cell_width}]
        set y [expr {$row * $cell_height}]
        set name -
        if {$row >= 0 && $row < $rows && $column >= 0 && $column < $columns} {
            set name [lindex $grid $row $column]
        }
        if {$name eq "-"} {
            place msb_dummy $x $y
            continue
        }
        place [cell_of $name] $x $y
        if {[string match R* $name]} { continue }

        # gate ports on the m3 pads
        foreach {device port} {swp SWP swn SWN cala CA calb CB} {
            square m3 [expr {$x + [gate $device]}] [expr {$y + $pad_y}] 0.6
            label $port$name c m3
        }
    }
}

# tracks out to the straps, every row of the ring included
for {set row -1} {$row <= $rows} {incr row} {
    foreach net $strap_nets {
        set y [expr {$row * $cell_height + $track($net)}]
        rect m2 $west [expr {$y - 0.16}] $grid_left [expr {$y + 0.16}]
        rect m2 $grid_right [expr {$y - 0.16}] $east [expr {$y + 0.16}]
        foreach x $strap($net) {
            rect m2 [expr {$x - $strap_width / 2.0}] [expr {$y - 0.23}] [expr {$x + $strap_width / 2.0}] [expr {$y + 0.23}]
            rect via2 [expr {$x - $strap_width / 2.0 + 0.15}] [expr {$y - 0.14}] [expr {$x + $strap_width / 2.0 - 0.15}] [expr {$y + 0.14}]
        }
    }
}
foreach net $strap_nets {
    foreach x $strap($net) {
        rect m3 [expr {$x - $strap_width / 2.0}] $bottom [expr {$x + $strap_width / 2.0}] $top
        box values [format %.3fum [expr {$x - 0.3}]] [format %.3fum [expr {$top - 1.0}]] [format %.3fum [expr {$x + 0.3}]] [format %.3fum [expr {$top - 0.4}]]
        label $net c m3
    }
}

# row rails on m4, fed from both ends
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $cell_height}]
    set port AVSSR$row
    rect m4 $west [expr {$y - $rail_half}] $east [expr {$y + $rail_half}]
    foreach x [list [expr {$west + 0.5}] [expr {$east - 0.5}]] {
        square m4 $x $y 0.6
        label $port c m4
    }
}

file mkdir build/layout
gds write build/layout/dac_msb_array.gds
quit -noprompt
