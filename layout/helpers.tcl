# Drawing helpers shared by every layout script of tilref
# Hand-written. Each script sources this file first:
#     source [file join [file dirname [info script]] helpers.tcl]
# Coordinates are in um and snap to the 5 nm grid. A script that routes with
# stub, track and link sets the global dict ::track (net -> y of its m3 track).

drc off
snap internal

set ::grid 0.005

proc snapped {value} {
    return [format %.3f [expr {round($value / $::grid) * $::grid}]]
}

# one rectangle of a layer, corners in any order
proc rect {layer x1 y1 x2 y2} {
    box values [snapped [expr {min($x1, $x2)}]]um [snapped [expr {min($y1, $y2)}]]um \
        [snapped [expr {max($x1, $x2)}]]um [snapped [expr {max($y1, $y2)}]]um
    paint $layer
}

# straight wires of a given width, centred on their line
proc hwire {layer y x1 x2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# contacts and vias, each with square landing pads on both layers
# The pads meet every enclosure rule in either direction, so a via may sit on a
# wire of either orientation.
proc mcon {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# Channel routing: m2 stubs up or down from the terminals, m3 horizontal tracks,
# m4 vertical links between the tracks of one net in two channels.

# m2 stub from a metal1 terminal at (x, y) to the m3 track of a net
proc stub {x y net} {
    set ytrack [dict get $::track $net]
    via1 $x $y
    rect m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ytrack
    via2 $x $ytrack
}

# m3 track of a net from x1 to x2, 0.5 um wide
proc track {net x1 x2} {
    set y [dict get $::track $net]
    rect m3 [expr {$x1 - 0.3}] [expr {$y - 0.25}] [expr {$x2 + 0.3}] [expr {$y + 0.25}]
}

# m4 link at x between the tracks of one net in two channels
proc link {x net1 net2} {
    set y1 [dict get $::track $net1]
    set y2 [dict get $::track $net2]
    via3 $x $y1
    via3 $x $y2
    rect m4 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
}

# a device cell from the kit's generator, parameters over its defaults; returns
# the drawn cell's bounding box in um (x1 y1 x2 y2)
proc device {cell generator parameters} {
    set parameters [dict merge [sky130::${generator}_defaults] $parameters]
    set parent [cellname list self]
    cellname create $cell
    load $cell -silent
    sky130::${generator}_draw $parameters
    select top cell
    set bbox [lmap value [box values] {magic::i2u $value}]
    select clear
    if {$parent ne "" && $parent ne "(UNNAMED)"} {
        load $parent -silent
    }
    return $bbox
}

# an instance of a cell with its origin at (x, y)
proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snapped $x]um [snapped $y]um
}

# bounding box of one layer of the loaded cell inside a window, in um
proc probe {layer x1 y1 x2 y2} {
    box values [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
    select clear
    select area $layer
    set found [select bbox]
    select clear
    if {[llength $found] != 4 || [lindex $found 0] == [lindex $found 2]} {
        error "no $layer in $x1 $y1 $x2 $y2 of [cellname list self]"
    }
    return [lmap value $found {magic::i2u $value}]
}

# Terminals of a single-finger MOS cell with its own guard ring, read back from
# the drawing in the cell's own um: west and east diffusion pads (x of each, y of
# the pads), the gate pad on the side named by side (n above the diffusion, s
# below) and the y of the ring's metal strip on the other side.
proc terminals {cell diff side} {
    set parent [cellname list self]
    load $cell -silent
    select top cell
    set box [lmap value [box values] {magic::i2u $value}]
    select clear
    lassign [probe $diff -50 -50 50 50] dx1 dy1 dx2 dy2
    set west [probe m1 $dx1 $dy1 [expr {$dx1 + 0.1}] $dy2]
    set east [probe m1 [expr {$dx2 - 0.1}] $dy1 $dx2 $dy2]
    set xgate [expr {($dx1 + $dx2) / 2}]
    if {$side eq "n"} {
        set gate [probe m1 [expr {$xgate - 0.02}] [expr {$dy2 + 0.01}] [expr {$xgate + 0.02}] [lindex $box 3]]
        set ring [probe m1 [expr {$xgate - 0.02}] [lindex $box 1] [expr {$xgate + 0.02}] [expr {$dy1 - 0.01}]]
    } else {
        set gate [probe m1 [expr {$xgate - 0.02}] [lindex $box 1] [expr {$xgate + 0.02}] [expr {$dy1 - 0.01}]]
        set ring [probe m1 [expr {$xgate - 0.02}] [expr {$dy2 + 0.01}] [expr {$xgate + 0.02}] [lindex $box 3]]
    }
    load $parent -silent
    return [dict create box $box \
        west [expr {([lindex $west 0] + [lindex $west 2]) / 2}] \
        east [expr {([lindex $east 0] + [lindex $east 2]) / 2}] \
        pad [expr {([lindex $west 1] + [lindex $west 3]) / 2}] \
        xgate $xgate ygate [expr {([lindex $gate 1] + [lindex $gate 3]) / 2}] \
        ring [expr {([lindex $ring 1] + [lindex $ring 3]) / 2}]]
}

# From a metal1 point to a horizontal track at ytrack: on metal1 straight up
# (lower row), or from a row above down to ystack on metal1 and on to the track
# on metal3, so the two rows' drops never cross.
proc drop_to {x y ytrack ystack lower} {
    if {$lower} {
        vwire m1 $x $y $ytrack
        via1 $x $ytrack
    } else {
        vwire m1 $x $y $ystack
        via1 $x $ystack
        via2 $x $ystack
        vwire m3 $x $ystack $ytrack 0.3
        via2 $x $ytrack
    }
}

# a label on metal at (x, y), made the port numbered port when port > 0
proc pin {net layer x y {port 0}} {
    box values [snapped [expr {$x - 0.1}]]um [snapped [expr {$y - 0.1}]]um \
        [snapped [expr {$x + 0.1}]]um [snapped [expr {$y + 0.1}]]um
    label $net c $layer
    if {$port > 0} {
        port make $port
    }
}
