# tilref_mirror layout from the kit's Magic device generators, wired by hand
#
# Same layers as the core: m1 inside the devices, m2 vertical stubs, m3
# horizontal tracks in the channels between facing rows, m4 links between the
# channels. From the top: the PMOS copy group (two rows about channel G), the
# PMOS cascodes and bias row and the small NMOS row about channel M, the
# MN1/MNO banks about channel K1, and the last bank with the NMOS cascodes
# about channel K2.

source [file join [file dirname [info script]] helpers.tcl]

set top tilref_mirror
foreach name [glob -nocomplain tilref_mirror*.mag] {
    file delete -force $name
}
cellname create $top
load $top -silent

# device cells
# Each cell is drawn once; its strip pitch, rows, gate contacts and ring are
# read back from the drawing.
set cells [dict create]
proc mos {name generator parameters} {
    global cells top
    set cell tilref_mirror_$name
    set bbox [device $cell $generator $parameters]
    load $cell -silent
    if {[string match *pfet* $generator]} {
        lassign {pdc nsc} diff tap
    } else {
        lassign {ndc psc} diff tap
    }
    lassign [probe $diff -400 -400 400 400] dx1 dy1 dx2 dy2
    lassign [probe pc -400 -400 400 400] gx1 gy1 gx2 gy2
    lassign [probe $tap -400 -400 400 400] tx1 ty1 tx2 ty2
    load $top -silent

    set nf [dict get $parameters nf]
    set m [expr {[dict exists $parameters m] ? [dict get $parameters m] : 1}]
    set w [dict get $parameters w]
    set x0 [expr {$dx1 + 0.085}]
    set rows {}
    if {$m == 1} {
        lappend rows [expr {($dy1 + $dy2) / 2.0}]
    } else {
        set step [expr {($dy2 - $dy1 - ($w - 0.12)) / ($m - 1)}]
        for {set k 0} {$k < $m} {incr k} {
            lappend rows [expr {($dy1 + $dy2) / 2.0 + ($k - ($m - 1) / 2.0) * $step}]
        }
    }
    dict set cells $name [dict create cell $cell bbox $bbox nf $nf m $m w $w x0 $x0 \
        pitch [expr {($dx2 - 0.085 - $x0) / $nf}] rows $rows \
        gate [list [expr {$gy1 + 0.085}] [expr {$gy2 - 0.085}]] \
        ring [list [expr {$tx1 + 0.085}] [expr {$ty1 + 0.085}] [expr {$tx2 - 0.085}] [expr {$ty2 - 0.085}]]]
}

proc cellsize {name} {
    lassign [dict get $::cells $name bbox] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# PMOS copies: fingers of 28/14, dummies at both ends
mos pgroup sky130_fd_pr__pfet_01v8_lvt {w 28 l 14 nf 22}

# MN1 and MNO: banks of six rows of 4/20, dummies at both ends of each row
mos nbank sky130_fd_pr__nfet_01v8 {w 4 l 20 nf 14 m 6 poverlap 1}

# Cells that tie their ring to a rail across the far side carry their gate
# contacts on the channel side only, away from the ring's metal.
set down {topc 0 botc 1 viagt 100}
set up {topc 1 botc 0 viagb 100}

# PMOS cascodes, bias legs and power-down, facing down into channel M
mos pcasc8 sky130_fd_pr__pfet_01v8_lvt [dict merge $down {w 8 l 4 nf 8}]
mos pcasc16 sky130_fd_pr__pfet_01v8_lvt [dict merge $down {w 8 l 4 nf 16}]
# XMB1 and XMB4 in two fingers of 15/10, inside the latch-up rule's reach
mos pleg sky130_fd_pr__pfet_01v8_lvt [dict merge $down {w 15 l 10 nf 2}]
mos mb7 sky130_fd_pr__pfet_01v8_lvt [dict merge $down {w 1 l 20 nf 1}]
mos pdp sky130_fd_pr__pfet_01v8 [dict merge $down {w 1 l 0.5 nf 1}]
mos slownp sky130_fd_pr__pfet_01v8 [dict merge $down {w 0.5 l 4 nf 1}]
mos slowpp sky130_fd_pr__pfet_01v8 [dict merge $down {w 0.84 l 0.5 nf 1}]
mos offpc sky130_fd_pr__pfet_01v8 [dict merge $down {w 0.42 l 3 nf 1}]
mos offp0 sky130_fd_pr__pfet_01v8 [dict merge $down {w 0.42 l 1 nf 1}]

# XMPC, XMB5 in wells on their sources, and the small NMOS, facing up into channel M
mos mpc sky130_fd_pr__pfet_01v8_lvt {w 8 l 2 nf 50 topc 1 botc 0}
mos mb5 sky130_fd_pr__pfet_01v8_lvt {w 8 l 2 nf 1 topc 1 botc 0}
mos nleg sky130_fd_pr__nfet_01v8 [dict merge $up {w 1 l 10 nf 1}]
mos n4 sky130_fd_pr__nfet_01v8 [dict merge $up {w 0.42 l 4 nf 1}]
mos slownn sky130_fd_pr__nfet_01v8 [dict merge $up {w 0.42 l 0.5 nf 1}]
mos slowpn sky130_fd_pr__nfet_01v8 [dict merge $up {w 0.5 l 10 nf 1}]
mos offnc sky130_fd_pr__nfet_01v8 [dict merge $up {w 0.42 l 8 nf 1}]

# NMOS cascodes, three rows of 2/2; the ring ties down its left side
mos ncasc sky130_fd_pr__nfet_01v8 {w 2 l 2 nf 24 m 3 poverlap 1 viagl 100}

# placing and wiring
# A cell sits with its channel-side edge at yedge (side -1: channel below).
# Strips go to the channel on m2 through every row; a single finger takes its
# strips out sideways on m1 first, because at l = 0.5 its strip and gate stubs
# would be too close. Gate stubs leave 0.3 um beyond the channel-side contacts.
# The ring joins the body net through li from an outer strip on that net, or
# through m1 to a rail on the far side.
proc instance {name x yedge side channel strips gates body {rail ""} {railnet ""}} {
    global cells
    set g [dict get $cells $name]
    lassign [dict get $g bbox] bx1 by1 bx2 by2
    lassign [dict get $g ring] rx1 ry1 rx2 ry2
    set nf [dict get $g nf]
    set pitch [dict get $g pitch]
    set xo [snapped [expr {$x - $bx1}]]
    set yo [snapped [expr {$side < 0 ? $yedge - $by1 : $yedge - $by2}]]
    place [dict get $g cell] $xo $yo

    set rows [lmap y [dict get $g rows] {expr {$yo + $y}}]
    set far [expr {$side < 0 ? [tcl::mathfunc::max {*}$rows] : [tcl::mathfunc::min {*}$rows]}]
    set xs [dict get $g x0]
    for {set j 0} {$j <= $nf} {incr j} {
        set xstrip [expr {$xo + $xs + $j * $pitch}]
        set net $channel.[lindex $strips $j]
        if {$nf == 1} {
            set xe [expr {$j == 0 ? $xo + $bx1 - 0.5 : $xo + $bx2 + 0.5}]
            hwire m1 $far $xstrip $xe 0.23
            stub $xe $far $net
        } else {
            stub $xstrip $far $net
            foreach y $rows {
                via1 $xstrip $y
            }
        }
    }

    set ygate [expr {$yo + [lindex [dict get $g gate] [expr {$side < 0 ? 0 : 1}]]}]
    set yvia [expr {$ygate + $side * 0.3}]
    for {set k 0} {$k < $nf} {incr k} {
        set xgate [expr {$xo + $xs + ($k + 0.5) * $pitch}]
        rect m1 [expr {$xgate - 0.18}] $ygate [expr {$xgate + 0.18}] $yvia
        stub $xgate $yvia $channel.[lindex $gates $k]
    }

    set half [expr {max(0.085, min(0.5, ([dict get $g w] - 0.12) / 2.0))}]
    foreach y $rows {
        if {[lindex $strips 0] eq $body} {
            rect li [expr {$xo + $rx1 - 0.085}] [expr {$y - $half}] [expr {$xo + $xs + 0.085}] [expr {$y + $half}]
        }
        if {[lindex $strips end] eq $body} {
            set xend [expr {$xo + $xs + $nf * $pitch}]
            rect li [expr {$xend - 0.085}] [expr {$y - $half}] [expr {$xo + $rx2 + 0.085}] [expr {$y + $half}]
        }
    }

    if {$rail ne "" && $body eq $railnet} {
        set yring [expr {$yo + ($side < 0 ? $ry2 : $ry1)}]
        if {[dict get $g m] > 1} {
            vwire m1 [expr {$xo + $rx1}] $yring $rail 0.29
        } else {
            rect m1 [expr {$xo + $rx1 + 0.3}] $yring [expr {$xo + $rx2 - 0.3}] $rail
        }
    }
    return [expr {$xo + $bx2}]
}

# a row of cells, centred on xmid
set gap 2.0
proc row {specs xmid yedge side channel {rail ""} {railnet ""}} {
    set width [expr {-$::gap}]
    foreach {name strips gates body} $specs {
        set width [expr {$width + [lindex [cellsize $name] 0] + $::gap}]
    }
    set x [expr {$xmid - $width / 2.0}]
    foreach {name strips gates body} $specs {
        set x [expr {[instance $name $x $yedge $side $channel $strips $gates $body $rail $railnet] + $::gap}]
    }
}

proc rowheight {specs} {
    set height 0
    foreach {name strips gates body} $specs {
        set height [expr {max($height, [lindex [cellsize $name] 1])}]
    }
    return $height
}

# tracks of a channel from ytop downwards; returns the channel's lower edge
set track [dict create]
proc channel {name nets ytop} {
    set y [expr {$ytop - 1.2}]
    foreach net $nets {
        dict set ::track $name.$net $y
        set y [expr {$y - 1.0}]
    }
    return [expr {$y - 0.2}]
}

# strip and gate nets
proc repeat {count items} {
    set out {}
    for {set i 0} {$i < $count} {incr i} {
        lappend out {*}$items
    }
    return $out
}

proc alternate {count a b} {
    set out {}
    for {set i 0} {$i < $count} {incr i} {
        lappend out [expr {$i % 2 == 0 ? $a : $b}]
    }
    return $out
}

# PMOS copy group: units of four fingers a b b a (strips vdd m d m vdd), two
# units of MP0, MP1 and MPN and four of MPO, placed P0 PO PN PO P1 in the upper
# row and P1 PO PN PO P0 in the lower one.
proc units {order} {
    set strips {vdd vdd}
    foreach unit $order {
        lappend strips ${unit}m ${unit}d ${unit}m vdd
    }
    lappend strips vdd
    return $strips
}
set pgates [concat vdd [repeat 20 tsum] vdd]
set upper [list pgroup [units {mp0 mpo mpn mpo mp1}] $pgates vdd]
set lower [list pgroup [units {mp1 mpo mpn mpo mp0}] $pgates vdd]

# MN1/MNO bank row: strip pairs O 1 O O 1 O between vss strips, dummies at the ends
set bstrips {vss vss mnod vss mn1d vss mnod vss mnod vss mn1d vss mnod vss vss}
set bgates [concat vss [repeat 12 n1gate] vss]
set bank [list nbank $bstrips $bgates vss]

# cascodes, bias legs and power-down: strips, gates and body of each cell
set arow [list \
    pcasc8 [alternate 9 mp0d tsum] [repeat 8 pcasc] vdd \
    pcasc8 [alternate 9 mp1d n1gate] [repeat 8 pcasc] vdd \
    pcasc16 [alternate 17 mpod isrc] [repeat 16 pcasc] vdd \
    pcasc8 [alternate 9 mpnd netin] [repeat 8 pcasc] vdd \
    pleg {vdd ncasc vdd} {vgp vgp} vdd \
    pleg {vdd itotbias vdd} {itotbias itotbias} vdd \
    mb7 {pcasc vdd} pcasc vdd \
    pdp {pdb vdd} pd vdd \
    slownp {pdslow vdd} pdb vdd \
    slowpp {pdbslow vdd} pdslow vdd \
    offpc {pcasc vdd} pdbslow vdd \
    offp0 {tsum vdd} pdbslow vdd]

set nrow [list \
    mpc [alternate 51 itot ngate] [repeat 50 itotcasc] itot \
    mb5 {itotbias itotcasc} itotcasc itotbias \
    nleg {ncasc vss} ncasc vss \
    nleg {itotcasc vss} ncasc vss \
    nleg {pcasc vss} ncasc vss \
    n4 {pdb vss} pd vss \
    slownn {pdslow vss} pdb vss \
    slowpn {pdbslow vss} pdslow vss \
    offnc {ncasc vss} pdslow vss \
    n4 {ngate vss} pdslow vss \
    n4 {n1gate vss} pdslow vss]

set crow [list \
    ncasc [alternate 25 mn1d n1gate] [repeat 24 ncasc] vss \
    ncasc [alternate 25 mnod isnk] [repeat 24 ncasc] vss \
    ncasc [alternate 25 mnod isnk] [repeat 24 ncasc] vss]

# floorplan, top down
set xmid 0
lassign [cellsize pgroup] pwidth pheight
set pshift [snapped [expr {[dict get $cells pgroup pitch] / 4.0}]]
set bheight [lindex [cellsize nbank] 1]

set y [expr {-$pheight}]
set yupper $y
set y [channel G {vdd tsum mp0m mp0d mp1m mp1d mpnm mpnd mpom mpod} $y]
set ylower $y
set y [expr {$y - $pheight - 1.5}]
dict set track rail_vdd $y
set rails [list rail_vdd $y]

set y [expr {$y - 1.5 - [rowheight $arow]}]
set ya $y
set y [channel MA {vdd tsum pcasc mp0d mp1d mpnd mpod n1gate netin isrc ncasc vgp itotbias pdb pd pdslow pdbslow} $y]
set y [channel MN {pdbslow pdslow pd pdb itotbias pcasc ncasc n1gate itotcasc ngate itot vss} [expr {$y + 1.2}]]
set yn $y
set y [expr {$y - [rowheight $nrow] - 1.5}]
dict set track rail_n $y
lappend rails rail_n $y

set yb1 [expr {$y - 1.5 - $bheight}]
set y [channel K1 {vss n1gate mn1d mnod} $yb1]
set yb2 $y
set yb3 [expr {$y - $bheight - 3.0 - $bheight}]
set y [channel KB {vss n1gate mn1d mnod} $yb3]
set y [channel KC {n1gate mn1d mnod ncasc isnk} [expr {$y + 1.2}]]
set yc $y
set y [expr {$y - [rowheight $crow] - 1.5}]
dict set track rail_c $y
lappend rails rail_c $y

# rows
row $upper $xmid $yupper -1 G
# The lower row is shifted by a quarter pitch so that its stubs miss the upper row's.
row $lower [expr {$xmid + $pshift}] $ylower 1 G
row $arow $xmid $ya -1 MA [dict get $track rail_vdd] vdd
row $nrow $xmid $yn 1 MN [dict get $track rail_n] vss
row $bank $xmid $yb1 -1 K1
row $bank $xmid $yb2 1 K1
row $bank $xmid $yb3 -1 KB
row $crow $xmid $yc 1 KC [dict get $track rail_c] vss

# tracks, rails and links
# Every track runs the full width. The links need no margin of their own: m4
# crosses the rows freely, so each takes its own x from the left edge inwards.
set links {
    G.tsum MA.tsum G.mp0d MA.mp0d G.mp1d MA.mp1d G.mpnd MA.mpnd G.mpod MA.mpod
    G.vdd MA.vdd rail_vdd MA.vdd
    MA.itotbias MN.itotbias MA.ncasc MN.ncasc MA.pcasc MN.pcasc MA.pdb MN.pdb
    MA.pd MN.pd MA.pdslow MN.pdslow MA.pdbslow MN.pdbslow MA.n1gate MN.n1gate
    rail_n MN.vss MN.vss K1.vss MN.n1gate K1.n1gate MN.ncasc KC.ncasc
    K1.vss KB.vss K1.n1gate KB.n1gate K1.mn1d KB.mn1d K1.mnod KB.mnod
    KB.n1gate KC.n1gate KB.mn1d KC.mn1d KB.mnod KC.mnod rail_c KB.vss
}
set right [expr {$xmid + $pwidth / 2.0 + $pshift + 1.0}]
set left [expr {$xmid - $pwidth / 2.0}]
dict for {net y} $track {
    if {![string match rail_* $net]} {
        track $net $left $right
    }
}
foreach {net y} $rails {
    hwire m1 $y [expr {$left - 0.3}] $right 1.0
}
set x [expr {$left + 1.0}]
foreach {from to} $links {
    if {[string match rail_* $from]} {
        stub $x [dict get $track $from] $from
    }
    link $x $from $to
    set x [expr {$x + 1.0}]
}

# ports
set portnum 1
foreach key {MA.vdd MN.vss MA.pd MA.vgp MN.itot MN.ngate MA.ncasc MA.tsum MA.netin MA.isrc KC.isnk} {
    pin [lindex [split $key .] 1] m3 [expr {$right - 1.0}] [dict get $track $key] $portnum
    incr portnum
}

cellname delete (UNNAMED)
select top cell
writeall force
gds write $top
quit -noprompt
