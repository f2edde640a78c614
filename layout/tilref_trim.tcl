# tilref_trim layout: MN0 and the trim segments in one 4/16 array, their 2/2 cascodes and the bit logic

set top tilref_trim
source [file join [file dirname [info script]] helpers.tcl]
foreach name {tilref_trim tilref_trim_u tilref_trim_c tilref_trim_n tilref_trim_p1 tilref_trim_p2} {
    file delete -force $name.mag
}
cellname create $top
load $top -silent

# array cells
# One row cell of 18 units for each array, every unit on its own diffusion
set upitch 16.86
set uside 8.145
set cpitch 2.86
set cside 1.145
set units 18
set ubox [device tilref_trim_u sky130_fd_pr__nfet_01v8 [list w 4 l 16 nf $units doverlap 0]]
set cbox [device tilref_trim_c sky130_fd_pr__nfet_01v8 [list w 2 l 2 nf $units doverlap 0]]

# array plan, top row first
# M is MN0, A the fixed segment, 0 to 5 the switched segments and x a dummy.
# Every unit has its twin at the point mirror through the array's centre, except
# segment 0, whose twin is the dummy beside it. Each row also gets a dummy at
# both ends. The 2/2 array repeats the plan, each cascode in its unit's place.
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
    global top
    set box [device $name $generator $parameters]
    load $name -silent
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
    load $top -silent
    dict set ::cells $name [dict create box $box \
        west [expr {([lindex $west 0] + [lindex $west 2]) / 2}] \
        east [expr {([lindex $east 0] + [lindex $east 2]) / 2}] \
        pad [expr {([lindex $west 1] + [lindex $west 3]) / 2}] \
        xgate $xgate ygate [expr {([lindex $gate 1] + [lindex $gate 3]) / 2}] \
        ring [expr {([lindex $ring 1] + [lindex $ring 3]) / 2}]]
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
set links {ngate ncasc cas0 cas1 cas2 cas3 cas4 cas5 vss mn0d fixd seg0 seg1 seg2 seg3 seg4 seg5 tsum}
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
    global logic_y stack_y
    set ytrack [dict get $logic_y [kind $net]]
    if {$lower} {
        vwire m1 $x $y $ytrack
        via1 $x $ytrack
    } else {
        vwire m1 $x $y $stack_y
        via1 $x $stack_y
        via2 $x $stack_y
        vwire m3 $x $stack_y $ytrack 0.3
        via2 $x $ytrack
    }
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
# Even rows have their drains and sources on the channel below and their gates
# on the channel above, odd rows the reverse, so every channel serves two rows.
# Odd rows sit 1.43 um east, half a cascode pitch, so that the stubs from the two
# rows of a channel never share an x.
set gate_nets {ngate ncasc cas0 cas1 cas2 cas3 cas4 cas5}
set diff_nets {vss mn0d fixd seg0 seg1 seg2 seg3 seg4 seg5 ngate tsum}
set shift 1.43
set edge 0.8
set track [dict create]
set uhalf [lindex $ubox 3]

proc channel {name nets} {
    global y track
    set y [expr {$y + $::edge}]
    foreach net $nets {
        dict set track $name:$net $y
        set y [expr {$y + 1.0}]
    }
    set y [expr {$y - 1.0 + $::edge}]
}

set y [expr {$vdd_y + 1.5}]
channel s0 $diff_nets
set row_y {}
for {set r 0} {$r < $rows} {incr r} {
    lappend row_y [expr {$y + $uhalf}]
    set y [expr {$y + 2 * $uhalf}]
    if {$r % 2 == 0} {
        channel g[expr {$r / 2}] $gate_nets
    } else {
        channel s[expr {($r + 1) / 2}] $diff_nets
    }
}

set xu [expr {$xstart - [lindex $ubox 0]}]
set xc [expr {$xu + [lindex $ubox 2] + $shift + 3.0 - [lindex $cbox 0]}]
set xend [expr {$xc + [lindex $cbox 2] + $shift}]

# one row of either array, each unit wired to the row's two channels
# dy and gy are the heights of the strip and gate stubs from the row's centre,
# tie is where a dummy's gate strap starts on its strip, and side is -1 when the
# strips face the channel below. The mode (unit or cascode) picks the source,
# gate and drain of each letter.
proc array_row {cell xc yc letters pitch half dy gy tie side diffs gates mode} {
    place $cell $xc $yc
    set n [string length $letters]
    set outer [expr {($n / 2.0 - 0.5) * $pitch + $half}]
    for {set k 0} {$k < $n} {incr k} {
        set u [expr {$xc + ($k - ($n - 1) / 2.0) * $pitch}]
        set letter [string index $letters $k]
        lassign [nets $letter] unit cascode drain
        if {$letter eq "x"} {
            lassign {vss vss vss} source gate drain
        } elseif {$mode eq "unit"} {
            lassign [list vss ngate $unit] source gate drain
        } else {
            lassign [list $unit $cascode] source gate
        }
        stub [expr {$u - $half}] [expr {$yc + $side * $dy}] $diffs:$source
        stub [expr {$u + $half}] [expr {$yc + $side * $dy}] $diffs:$drain
        if {$gate eq "vss"} {
            # dummy gate to its west strip
            rect m1 [expr {$u - $half - 0.115}] [expr {$yc - $side * $tie}] \
                [expr {$u - $half + 0.5}] [expr {$yc - $side * ($gy + 0.115)}]
        } else {
            stub $u [expr {$yc - $side * $gy}] $gates:$gate
        }
    }

    # substrate ring to the end dummies' outer strips
    rect li [expr {$xc - $outer - 0.655}] [expr {$yc - 0.5}] [expr {$xc - $outer + 0.085}] [expr {$yc + 0.5}]
    rect li [expr {$xc + $outer - 0.085}] [expr {$yc - 0.5}] [expr {$xc + $outer + 0.655}] [expr {$yc + 0.5}]
}

for {set r 0} {$r < $rows} {incr r} {
    set letters x[lindex $plan [expr {$rows - 1 - $r}]]x
    set yc [lindex $row_y $r]
    if {$r % 2 == 0} {
        set side -1
        set offset 0
        set diffs s[expr {$r / 2}]
        set gates g[expr {$r / 2}]
    } else {
        set side 1
        set offset $shift
        set diffs s[expr {($r + 1) / 2}]
        set gates g[expr {($r - 1) / 2}]
    }
    array_row tilref_trim_u [expr {$xu + $offset}] $yc $letters $upitch $uside 1.4 2.275 1.5 $side $diffs $gates unit
    array_row tilref_trim_c [expr {$xc + $offset}] $yc $letters $cpitch $cside 0.6 1.275 0.5 $side $diffs $gates cascode
}

# array tracks from their links to the east end
dict for {key yt} $track {
    lassign [split $key :] name net
    track $key [dict get $xlink $net] $xend
}

# m4 links of every net through all its channels, ncasc and vss on down to the logic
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

foreach net $links {
    set keys [dict keys $track *:$net]
    set x [dict get $xlink $net]
    if {$net eq "ncasc"} {
        set yl [dict get $logic_y ncasc]
        via2 $x $yl
        dict set track logic:ncasc $yl
        lappend keys logic:ncasc
    }
    if {$net eq "vss"} {
        via1 $x $vss_y
        via2 $x $vss_y
        dict set track logic:vss $vss_y
        lappend keys logic:vss
    }
    riser $x $keys
}

# cascode gate lines up from each slice to the lowest gate channel
for {set bit 0} {$bit < 6} {incr bit} {
    set x [dict get $riser cas$bit]
    set yl [dict get $logic_y cas]
    via2 $x $yl
    dict set track logic:cas$bit $yl
    riser $x [list logic:cas$bit g0:cas$bit]
}

# ports
pin vdd m1 $xstart $vdd_y 1
pin vss m1 [expr {$xstart - 1.0}] $vss_y 2
pin pd m2 [lindex [dict get $span pd] 0] [dict get $logic_y pd] 3
pin ngate m3 $xend [dict get $track s0:ngate] 4
pin ncasc m3 $xend [dict get $track g0:ncasc] 5
pin tsum m3 $xend [dict get $track s0:tsum] 6
for {set bit 0} {$bit < 6} {incr bit} {
    pin trim$bit m2 [lindex [dict get $span trim$bit] 0] [dict get $logic_y trim] [expr {7 + $bit}]
}

select top cell
save $top
gds write $top
quit -noprompt
