# tilref_trim layout: one 4/16 array of MN0 and the trim segments, a 2/2 cascode per unit, and the bit logic

set top tilref_trim
source [file join [file dirname [info script]] helpers.tcl]
foreach name {tilref_trim tilref_trim_uu tilref_trim_ud tilref_trim_cu tilref_trim_cd tilref_trim_n tilref_trim_p1 tilref_trim_p2} {
    file delete -force $name.mag
}
cellname create $top
load $top -silent

# array cells
# One row cell of 18 units of 4/16 for rows with their gates up and one for
# rows with their gates down, every unit on its own diffusion. The cascodes are
# single 2/2 cells without a ring of their own: their body is the substrate,
# tapped by the rings of the unit rows next to them.
# Offsets in these cells from the cell centre, positive towards the gate
# contacts: diffusion centre -0.155, gate bar 2.12 (unit) and 1.12 (cascode),
# ring li behind the unit rows -2.545 to -2.715.
set upitch 16.86
set uside 8.145
set units 18
set ubox [device tilref_trim_uu sky130_fd_pr__nfet_01v8 [list w 4 l 16 nf $units doverlap 0 topc 1 botc 0]]
device tilref_trim_ud sky130_fd_pr__nfet_01v8 [list w 4 l 16 nf $units doverlap 0 topc 0 botc 1]
set cbox [device tilref_trim_cu sky130_fd_pr__nfet_01v8 {w 2 l 2 nf 1 guard 0 topc 1 botc 0}]
device tilref_trim_cd sky130_fd_pr__nfet_01v8 {w 2 l 2 nf 1 guard 0 topc 0 botc 1}

# array plan, top row first
# M is MN0, A the fixed segment, 0 to 5 the switched segments and x a dummy.
# Every unit has its twin at the point mirror through the array's centre, except
# segment 0, whose twin is the dummy beside it. Each row also gets a dummy at
# both ends.
set plan {
    MA5M4MAM5MAM5AM4
    MAM5MAM4M5AMMA5M
    5AM4M5AMMA5M4MAM
    AMMA5M433MAM5AM5
    5M4MAM31235MA5MA
    MA5M4M20x2M4M5AM
    AM5AM53213MAM4M5
    5MA5MAM334M5AMMA
    MAM4M5AMMA5M4MA5
    M5AMMA5M4MAM5MAM
    4MA5MAM5MAM4M5AM
}
set rows [llength $plan]

# nets of a plan letter: unit drain, cascode gate, cascode drain
proc nets {letter} {
    switch -- $letter {
        M {return {mn0d ncasc ngate}}
        A {return {fixd ncasc tsum}}
        x {return {vss vss vss}}
        default {return [list seg$letter cas$letter tsum]}
    }
}

# logic cells, one of each size
# Each logic MOS has a guard ring of its own from the generator. The probes read
# back its west and east pads, the gate pad and the ring's metal strip.
proc logic_cell {name generator diff parameters side} {
    device $name $generator $parameters
    dict set ::cells $name [terminals $name $diff $side]
}

set cells [dict create]
logic_cell tilref_trim_n sky130_fd_pr__nfet_01v8 ndiff {w 0.5 l 0.5 guard 1 viagb 100 botc 0 topc 1} n
logic_cell tilref_trim_p1 sky130_fd_pr__pfet_01v8 pdiff {w 1 l 0.5 guard 1 viagt 100 topc 0 botc 1} s
logic_cell tilref_trim_p2 sky130_fd_pr__pfet_01v8 pdiff {w 2 l 0.5 guard 1 viagt 100 topc 0 botc 1} s

proc cell {name key} {
    return [dict get $::cells $name $key]
}

# bit slice devices: name, cell, and the nets on the west pad, gate and east pad
# ring is the source on the guard ring. Bit 5 has no input inverter and feeds
# trim5 straight into its NOR.
proc slice_nmos {bit} {
    set in [expr {$bit == 5 ? "trim5" : "bar$bit"}]
    set devices {}
    if {$bit != 5} {
        lappend devices in$bit tilref_trim_n [list bar$bit trim$bit ring]
    }
    lappend devices \
        rn$bit tilref_trim_n [list on$bit $in ring] \
        rm$bit tilref_trim_n [list on$bit pd ring] \
        fn$bit tilref_trim_n [list off$bit on$bit ring] \
        sn$bit tilref_trim_n [list cas$bit on$bit ncasc] \
        sd$bit tilref_trim_n [list cas$bit off$bit ring]
    return $devices
}

proc slice_pmos {bit} {
    set in [expr {$bit == 5 ? "trim5" : "bar$bit"}]
    set devices {}
    if {$bit != 5} {
        lappend devices ip$bit tilref_trim_p1 [list bar$bit trim$bit ring]
    }
    lappend devices \
        rp$bit tilref_trim_p2 [list nor$bit $in ring] \
        rq$bit tilref_trim_p2 [list on$bit pd nor$bit] \
        fp$bit tilref_trim_p1 [list off$bit on$bit ring] \
        sp$bit tilref_trim_p1 [list cas$bit off$bit ncasc]
    return $devices
}

# logic floorplan
# NMOS row at the bottom with the vss rail under it, PMOS row above with the
# vdd rail over it, and the m2 tracks in the channel between. Nets of one slice
# share a track height with the same net of the other slices.
set links {vss ngate ncasc tsum}
set xlink [dict create]
set x 1.0
foreach net $links {
    dict set xlink $net $x
    set x [expr {$x + 1.2}]
}
set xstart [expr {$x + 2.0}]

set kinds {pd ncasc trim bar nor on off cas}
set pitch 0.8
set nmos_top 0
set channel_bottom [expr {$nmos_top + 1.2}]
set logic_y [dict create]
set y [expr {$channel_bottom + ([llength $kinds] - 1) * $pitch}]
foreach kind $kinds {
    dict set logic_y $kind $y
    set y [expr {$y - $pitch}]
}
set stack_y [expr {$channel_bottom + [llength $kinds] * $pitch + 0.2}]
set upper_bottom [expr {$stack_y + 1.2}]

proc kind {net} {
    return [string trimright $net 0123456789]
}

# span of each logic net on its track
set span [dict create]
proc reach {net x} {
    global span
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] x1 x2
        dict set span $net [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set span $net [list $x $x]
    }
}

# from a metal1 point down (PMOS row) or up (NMOS row) to the net's track
proc drop {x y net lower} {
    drop_to $x $y [dict get $::logic_y [kind $net]] $::stack_y $lower
    reach $net $x
}

# a logic device placed with its origin at (x, y) and wired to its tracks
# A pad leaves on metal1 across the guard ring and turns toward the channel
# 0.8 um outside the ring.
proc logic {cell x y nets lower} {
    place $cell $x $y
    lassign [cell $cell box] bx1 by1 bx2 by2
    set pad [expr {$y + [cell $cell pad]}]
    set ring [expr {$y + [cell $cell ring]}]
    lassign $nets west gate east
    foreach {net side turn} [list $west west [expr {$x + $bx1 - 0.8}] $east east [expr {$x + $bx2 + 0.8}]] {
        set xpad [snapped [expr {$x + [cell $cell $side]}]]
        if {$net eq "ring"} {
            vwire m1 $xpad $pad $ring
            continue
        }
        hwire m1 $pad $xpad $turn
        drop $turn $pad $net $lower
    }
    drop [snapped [expr {$x + [cell $cell xgate]}]] [expr {$y + [cell $cell ygate]}] $gate $lower

    # guard ring to its rail
    set rail [expr {$lower ? $::vss_y : $::vdd_y}]
    rect m1 [expr {$x + $bx1 + 0.6}] $ring [expr {$x + $bx2 - 0.6}] $rail
    return [expr {$x + $bx2}]
}

set gap 2.4
set ntop [lindex [cell tilref_trim_n box] 3]
set nbottom [lindex [cell tilref_trim_n box] 1]
set pbottom [lindex [cell tilref_trim_p2 box] 1]
set ptop [lindex [cell tilref_trim_p2 box] 3]
set vss_y [expr {$nmos_top - $ntop + $nbottom - 1.0}]
set vdd_y [expr {$upper_bottom + $ptop - $pbottom + 1.6}]

# bit slices, each with the riser of its cascode gate line at its east end
set x $xstart
set riser [dict create]
for {set bit 0} {$bit < 6} {incr bit} {
    set xn $x
    foreach {name cell nets} [slice_nmos $bit] {
        set xn [logic $cell [expr {$xn - [lindex [cell $cell box] 0]}] [expr {$nmos_top - $ntop}] $nets 1]
        set xn [expr {$xn + $gap}]
    }
    set xp $x
    foreach {name cell nets} [slice_pmos $bit] {
        lassign [cell $cell box] bx1 by1 bx2 by2
        set xp [logic $cell [expr {$xp - $bx1}] [expr {$upper_bottom - $by1}] $nets 0]
        set xp [expr {$xp + $gap}]
    }
    set xr [expr {max($xn, $xp)}]
    dict set riser cas$bit $xr
    reach cas$bit $xr
    set x [expr {$xr + 3.0}]
}
set xlogic [expr {$x - 3.0}]
rect nwell $xstart $upper_bottom [expr {$xlogic - 1.0}] [expr {$vdd_y - 0.6}]

# logic tracks
# ncasc runs on west to its link, and the port nets 1.5 um west of their last
# via for the labels.
reach ncasc [dict get $xlink ncasc]
foreach net {pd trim0 trim1 trim2 trim3 trim4 trim5} {
    reach $net [expr {[lindex [dict get $span $net] 0] - 1.5}]
}
dict for {net xs} $span {
    lassign $xs x1 x2
    hwire m2 [dict get $logic_y [kind $net]] $x1 $x2 0.3
}

# rails, vss on west to its link
hwire m1 $vss_y [dict get $xlink vss] $xlogic 1.2
hwire m1 $vdd_y $xstart $xlogic 1.2

# array floorplan
# Even rows face up and odd rows down, so each channel serves the two rows
# facing it and the backs of the next pair touch. Unit sources are tied to
# their row's ring on li at the back, so a channel carries only ngate, ncasc,
# tsum and the cascode gates of its two rows. The cascodes of both rows sit in
# one band along the middle of the channel, under the m3 tracks.
set uhalf [lindex $ubox 3]
set chalf [lindex $cbox 3]
set tpitch 0.8
set jog 0.9
set tedge 0.4
set xrow [expr {$xstart - [lindex $ubox 0]}]

# plan letters of row r, counted from the bottom, with the end dummies
proc letters {r} {
    return x[lindex $::plan [expr {$::rows - 1 - $r}]]x
}

# nets of each channel
set channel_nets [dict create]
for {set c 0} {2 * $c < $rows} {incr c} {
    set gates {}
    foreach r [list [expr {2 * $c}] [expr {2 * $c + 1}]] {
        if {$r < $rows} {
            foreach letter [split [letters $r] ""] {
                if {[string is digit $letter]} {
                    lappend gates cas$letter
                }
            }
        }
    }
    dict set channel_nets $c [list ngate ncasc {*}[lsort -unique $gates] tsum]
}

# row heights, channel tracks and cascode bands
set track [dict create]
set band [dict create]
set row_y {}
set y [expr {$vdd_y + 1.2}]
for {set r 0} {$r < $rows} {incr r} {
    set yc [expr {$y + $uhalf}]
    lappend row_y $yc
    set y [expr {$yc + $uhalf}]
    if {$r % 2 == 1} {
        continue
    }
    set c [expr {$r / 2}]
    set nets [dict get $channel_nets $c]
    set span_tracks [expr {([llength $nets] - 1) * $tpitch}]
    set height [expr {max(0.4 + 2 * $chalf, $span_tracks + 2 * $tedge)}]
    dict set band $c [expr {$y + $height / 2.0}]
    set yt [expr {$y + ($height - $span_tracks) / 2.0}]
    foreach net $nets {
        dict set track c$c:$net $yt
        set yt [expr {$yt + $tpitch}]
    }
    set y [expr {$y + $height}]
}

# drain tracks over the rows
# Every unit's drain meets its cascode's source on its own m2 jumper, and the
# jumpers of one group are joined on m3 over their row, one track per group.
# These tracks carry no current of their own.
set drain_nets [dict create]
for {set r 0} {$r < $rows} {incr r} {
    set drains {}
    foreach letter [split [letters $r] ""] {
        if {$letter ne "x"} {
            lappend drains [lindex [nets $letter] 0]
        }
    }
    set drains [lsort -unique $drains]
    set yt [expr {[lindex $row_y $r] - ([llength $drains] - 1) / 2.0 * $tpitch}]
    foreach net $drains {
        dict set track r$r:$net $yt
        dict set drain_nets $net 1
        set yt [expr {$yt + $tpitch}]
    }
}

# reach of every array track
set extent [dict create]
proc extend {key x} {
    global extent
    if {[dict exists $extent $key]} {
        lassign [dict get $extent $key] x1 x2
        dict set extent $key [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set extent $key [list $x $x]
    }
}

# A stub whose track lies within a pad or two of its terminal is filled out to
# the pad width, to avoid notches in m2 between the two pads.
proc tstub {x y key} {
    stub $x $y $key
    set ytrack [dict get $::track $key]
    if {abs($ytrack - $y) < 0.8} {
        rect m2 [expr {$x - 0.19}] $y [expr {$x + 0.19}] $ytrack
    }
    extend $key $x
}

# li from a strip across the back of its row to the ring
proc tie {x yc side} {
    rect li [expr {$x - 0.085}] [expr {$yc - $side * 2.1}] [expr {$x + 0.085}] [expr {$yc - $side * 2.63}]
}

# rows
# side is 1 for a row whose gates and cascodes face up. A cascode of a row
# facing up has its west strip (source) right over its unit's drain strip. One
# of a row facing down sits 0.9 um further west with its east strip as source,
# reached by a jog in m2, so the two cascodes of a column share the band
# without touching and no two nets put stubs at one x.
for {set r 0} {$r < $rows} {incr r} {
    set yc [lindex $row_y $r]
    set side [expr {$r % 2 == 0 ? 1 : -1}]
    set c [expr {$r / 2}]
    place [expr {$side > 0 ? "tilref_trim_uu" : "tilref_trim_ud"}] $xrow $yc
    set ydiff [expr {$yc - $side * 0.155}]
    set ycasc [dict get $band $c]
    set ycdiff [expr {$ycasc - $side * 0.155}]
    set letters [letters $r]
    for {set k 0} {$k < $units} {incr k} {
        set u [expr {$xrow + ($k - ($units - 1) / 2.0) * $upitch}]
        set xs [expr {$u - $uside}]
        set xd [expr {$u + $uside}]
        set letter [string index $letters $k]
        lassign [nets $letter] drain gate output
        tie $xs $yc $side
        if {$letter eq "x"} {
            # dummy: drain to the ring as well, gate to its west strip
            tie $xd $yc $side
            rect m1 [expr {$xs - 0.115}] [expr {$yc + $side * 1.5}] \
                [expr {$xs + 0.5}] [expr {$yc + $side * 2.235}]
            continue
        }
        tstub $u [expr {$yc + $side * 2.12}] c$c:ngate

        set xj [expr {$side > 0 ? $xd : $xd - $jog}]
        set xc [expr {$xj + $side * 1.145}]
        place [expr {$side > 0 ? "tilref_trim_cu" : "tilref_trim_cd"}] $xc $ycasc
        set ydrain [dict get $track r$r:$drain]
        via1 $xd $ydiff
        via2 $xd $ydrain
        extend r$r:$drain $xd
        rect m2 [expr {$xd - 0.2}] [expr {min($ydiff, $ydrain)}] [expr {$xd + 0.2}] [expr {max($ydiff, $ydrain)}]
        rect m2 [expr {$xj - 0.2}] [expr {$ydiff - 0.2}] [expr {$xd + 0.2}] [expr {$ydiff + 0.2}]
        rect m2 [expr {$xj - 0.2}] $ydiff [expr {$xj + 0.2}] $ycdiff
        via1 $xj $ycdiff
        tstub $xc [expr {$ycasc + $side * 1.12}] c$c:$gate
        tstub [expr {$xc + $side * 1.145}] $ycdiff c$c:$output
    }

    # ring to the vss link through the west dummy's outer strip
    set xouter [expr {$xrow - ($units - 1) / 2.0 * $upitch - $uside}]
    via1 $xouter $ydiff
    via2 $xouter $ydiff
    hwire m3 $ydiff [dict get $xlink vss] $xouter 0.5
    dict set track row$r:vss $ydiff
}
set xend [expr {$xrow + [lindex $ubox 2]}]

# links
# ngate, ncasc, tsum and vss on m4 at the west edge, ncasc and vss on down to
# the logic. Each cascode gate line rises from its slice through every channel
# that carries it, and the drain links stand east of the slices.
proc riser {x keys} {
    global track
    set ys {}
    foreach key $keys {
        set yk [dict get $track $key]
        via3 $x $yk
        lappend ys $yk
    }
    rect m4 [expr {$x - 0.3}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.3}] [tcl::mathfunc::max {*}$ys]
}

foreach net {ngate ncasc tsum} {
    set x [dict get $xlink $net]
    set keys [dict keys $track c*:$net]
    foreach key $keys {
        extend $key $x
    }
    if {$net eq "ncasc"} {
        set yl [dict get $logic_y ncasc]
        via2 $x $yl
        dict set track logic:ncasc $yl
        lappend keys logic:ncasc
    }
    riser $x $keys
}

set x [dict get $xlink vss]
via1 $x $vss_y
via2 $x $vss_y
dict set track logic:vss $vss_y
riser $x [concat logic:vss [dict keys $track row*:vss]]

for {set bit 0} {$bit < 6} {incr bit} {
    set x [dict get $riser cas$bit]
    set keys [dict keys $track c*:cas$bit]
    foreach key $keys {
        extend $key $x
    }
    set yl [dict get $logic_y cas]
    via2 $x $yl
    dict set track logic:cas$bit $yl
    riser $x [concat logic:cas$bit $keys]
}

set x [expr {[tcl::mathfunc::max {*}[dict values $riser]] + 2.0}]
foreach net [dict keys $drain_nets] {
    set keys [dict keys $track r*:$net]
    foreach key $keys {
        extend $key $x
    }
    riser $x $keys
    set x [expr {$x + 1.2}]
}

# ports on the east end of the lowest channel
foreach net {ngate ncasc tsum} {
    extend c0:$net $xend
}
dict for {key xs} $extent {
    track $key {*}$xs
}

pin vdd m1 $xstart $vdd_y 1
pin vss m1 [expr {$xstart - 1.0}] $vss_y 2
pin pd m2 [lindex [dict get $span pd] 0] [dict get $logic_y pd] 3
pin ngate m3 $xend [dict get $track c0:ngate] 4
pin ncasc m3 $xend [dict get $track c0:ncasc] 5
pin tsum m3 $xend [dict get $track c0:tsum] 6
for {set bit 0} {$bit < 6} {incr bit} {
    pin trim$bit m2 [lindex [dict get $span trim$bit] 0] [dict get $logic_y trim] [expr {7 + $bit}]
}

select top cell
save $top
gds write $top
quit -noprompt
