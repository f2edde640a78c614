# tilref_startup layout: kit device generators placed in two rows and wired by hand
# Hand-written. Run by make layout in build/layout; writes tilref_startup.gds.

set top tilref_startup
source [file join [file dirname [info script]] helpers.tcl]

# Each MOS is drawn by the kit's generator in a cell of its own, with its own
# guard ring, and placed with its origin at (x, y). The geometry of its
# terminals is read back from the drawn cell: west and east diffusion pads, the
# gate pad on the side named by side, and the guard ring's metal strip.
proc mosfet {name generator diff parameters side x y} {
    global devices
    device $name $generator $parameters
    set terminal [terminals $name $diff $side]
    lassign [dict get $terminal box] cx1 cy1 cx2 cy2
    place $name $x $y

    dict set devices $name [dict create \
        left [expr {$x + $cx1}] right [expr {$x + $cx2}] \
        bottom [expr {$y + $cy1}] top [expr {$y + $cy2}] \
        pad [snapped [expr {$y + [dict get $terminal pad]}]] \
        west [snapped [expr {$x + [dict get $terminal west]}]] \
        east [snapped [expr {$x + [dict get $terminal east]}]] \
        gate [list [snapped [expr {$x + [dict get $terminal xgate]}]] \
            [snapped [expr {$y + [dict get $terminal ygate]}]]] \
        ring [snapped [expr {$y + [dict get $terminal ring]}]]]
}

proc get {name key} {
    return [dict get $::devices $name $key]
}

# device height and width before placing, from a trial draw
proc size {generator parameters} {
    set cell [device trial $generator $parameters]
    load $::top -silent
    cellname delete trial
    return $cell
}

cellname create $top
load $top -silent
set devices [dict create]

# device table: name, generator, diffusion, W/L and fingers, and the terminal
# on its west pad, gate and east pad; vss, vdd and ring mean the guard ring
set nmos_common {guard 1 viagb 100 botc 0 topc 1}
set pmos_common {guard 1 viagt 100 topc 0 botc 1}
set nmos_row {
    copy1a sky130_fd_pr__nfet_01v8_lvt {w 0.45 l 16} copyx copyx chain
    copy1b sky130_fd_pr__nfet_01v8_lvt {w 0.45 l 16} chain copyx chain
    copy1c sky130_fd_pr__nfet_01v8_lvt {w 0.45 l 16} chain copyx ring
    pdn    sky130_fd_pr__nfet_01v8     {w 0.42 l 0.15} pdb pd ring
    reset  sky130_fd_pr__nfet_01v8     {w 0.42 l 0.15} det pd ring
    deadn  sky130_fd_pr__nfet_01v8     {w 0.42 l 1} dead vgn ring
    pull   sky130_fd_pr__nfet_01v8     {w 0.42 l 1} det dead ring
    norn1  sky130_fd_pr__nfet_01v8     {w 0.42 l 0.5} detb det ring
    norn2  sky130_fd_pr__nfet_01v8     {w 0.42 l 0.5} detb pd ring
    inject sky130_fd_pr__nfet_01v8     {w 1 l 4} vgp detb ring
    clampn sky130_fd_pr__nfet_01v8     {w 1 l 1} vgn pd ring
}
set pocket_row {
    copy5a sky130_fd_pr__nfet_01v8_lvt {w 0.45 l 16} det vgn chain
    copy5b sky130_fd_pr__nfet_01v8_lvt {w 0.45 l 16} chain vgn chain
    copy5c sky130_fd_pr__nfet_01v8_lvt {w 0.45 l 16} chain vgn copyx
}
set pmos_row {
    copyp  sky130_fd_pr__pfet_01v8_lvt {w 4.7 l 10} det vgp ring
    deadp  sky130_fd_pr__pfet_01v8_hvt {w 0.42 l 4} dead vgn vgp
    norp1  sky130_fd_pr__pfet_01v8     {w 0.84 l 0.5} norm det ring
    norp2  sky130_fd_pr__pfet_01v8     {w 0.84 l 0.5} detb pd norm
    pdp    sky130_fd_pr__pfet_01v8     {w 0.84 l 0.15} pdb pd ring
    clampp sky130_fd_pr__pfet_01v8     {w 2 l 1} vgp pdb ring
}

# floor plan
# The NMOS row has its guard rings on vss at their bottom edge, the PMOS row
# and the deep n-well pocket theirs at the top edge, with the gates on the
# channel between the rows. Channel tracks are metal2; the NMOS row comes up
# to them on metal1 and the upper row down on metal3, so the two never cross.
set gap 2.4
set tracks {vgp vgn copyx dead det detb norm pdb pd}
set pitch 0.8
set nmos_top 0
set channel_bottom [expr {$nmos_top + 1.2}]
set track_y [dict create]
set y [expr {$channel_bottom + ([llength $tracks] - 1) * $pitch}]
foreach net $tracks {
    dict set track_y $net $y
    set y [expr {$y - $pitch}]
}
set stack_y [expr {$channel_bottom + [llength $tracks] * $pitch + 0.2}]
set upper_bottom [expr {$stack_y + 1.2}]

# NMOS row on the substrate, tops aligned at nmos_top
set x 2.0
foreach {name generator sizes west gate east} $nmos_row {
    set parameters [dict merge $nmos_common $sizes]
    lassign [size $generator $parameters] cx1 cy1 cx2 cy2
    mosfet $name $generator ndiff $parameters n [expr {$x - $cx1}] [expr {$nmos_top - $cy2}]
    dict set devices $name nets [list $west $gate $east]
    set x [expr {[get $name right] + $gap}]
}
set nmos_right $x

# deep n-well pocket for the M5 copies, bodies on copyx, bottoms aligned at upper_bottom
set pocket_margin 2.0
set x [expr {2.0 + $pocket_margin}]
foreach {name generator sizes west gate east} $pocket_row {
    set parameters [dict merge $pmos_common $sizes]
    lassign [size $generator $parameters] cx1 cy1 cx2 cy2
    mosfet $name $generator ndiff $parameters s [expr {$x - $cx1}] [expr {$upper_bottom + $pocket_margin - $cy1}]
    dict set devices $name nets [list $west $gate $east]
    set x [expr {[get $name right] + $gap}]
}
set pocket_left 2.0
set pocket_right [expr {[get copy5c right] + $pocket_margin}]
set pocket_bottom $upper_bottom
set pocket_top [expr {[get copy5a top] + $pocket_margin}]
box values ${pocket_left}um ${pocket_bottom}um ${pocket_right}um ${pocket_top}um
sky130::deep_nwell_draw

# PMOS row in one n-well on vdd, 5 um clear of the pocket's deep n-well
set x [expr {$pocket_right + 0.4 + 5.0}]
set pmos_left $x
foreach {name generator sizes west gate east} $pmos_row {
    set parameters [dict merge $pmos_common $sizes]
    lassign [size $generator $parameters] cx1 cy1 cx2 cy2
    mosfet $name $generator pdiff $parameters s [expr {$x - $cx1}] [expr {$upper_bottom - $cy1}]
    dict set devices $name nets [list $west $gate $east]
    set x [expr {[get $name right] + $gap}]
}
set pmos_right [expr {$x - $gap}]
set upper_top 0
dict for {name geometry} $devices {
    set upper_top [expr {max($upper_top, [dict get $geometry top])}]
}
rect nwell $pmos_left $upper_bottom $pmos_right $upper_top

# supply rails
set width [expr {max($nmos_right, $pmos_right) + 16.0}]
set vss_y [expr {[get copy1a bottom] - 1.0}]
set vdd_y [expr {$upper_top + 1.6}]
hwire m1 $vss_y 0 $width 1.2
hwire m1 $vdd_y 0 $width 1.2


# terminal wiring
# A west or east terminal leaves its pad on metal1 across the guard ring and
# turns toward the channel 0.8 um outside the ring. A chain terminal meets its
# neighbour's pad directly. A ring terminal is the source on the guard ring.
proc route {name lower} {
    global devices track_y stack_y
    lassign [get $name nets] west gate east
    set pad [get $name pad]
    foreach {net side} [list $west west $east east] {
        set xpad [get $name $side]
        if {$net eq "chain"} {
            continue
        }
        if {$net eq "ring"} {
            vwire m1 $xpad $pad [get $name ring]
            continue
        }
        if {$side eq "west"} {
            set xturn [expr {[get $name left] - 0.8}]
        } else {
            set xturn [expr {[get $name right] + 0.8}]
        }
        hwire m1 $pad $xpad $xturn
        drop $xturn $pad $net $lower
        if {$net eq "copyx" && !$lower} {
            vwire m1 $xpad $pad [get $name ring]
        }
    }
    lassign [get $name gate] xgate ygate
    drop $xgate $ygate $gate $lower
}

# from a metal1 point down (upper row) or up (NMOS row) to the net's track
proc drop {x y net lower} {
    drop_to $x $y [dict get $::track_y $net] $::stack_y $lower
}

foreach {name generator sizes west gate east} $nmos_row {
    route $name 1
}
foreach {name generator sizes west gate east} [concat $pocket_row $pmos_row] {
    route $name 0
}

# series links
foreach {left right} {copy1a copy1b copy1b copy1c copy5a copy5b copy5b copy5c} {
    hwire m1 [get $left pad] [get $left east] [get $right west]
}

# guard rings to their rails, and the pocket's rings to copyx
foreach {name generator sizes west gate east} $nmos_row {
    rect m1 [expr {[get $name left] + 0.6}] $vss_y [expr {[get $name right] - 0.6}] [get $name ring]
}
foreach {name generator sizes west gate east} $pmos_row {
    rect m1 [expr {[get $name left] + 0.6}] [get $name ring] [expr {[get $name right] - 0.6}] $vdd_y
}
hwire m1 [get copy5a ring] [expr {[get copy5a left] + 0.6}] [expr {[get copy5c right] - 0.6}]

# pocket n-well ring to vdd
set xring [expr {($pocket_left + $pocket_right) / 2}]
set yring [expr {$pocket_top + 0.03}]
foreach offset {-6 -3 0 3 6} {
    mcon [expr {$xring + $offset}] $yring
}
hwire m1 $yring [expr {$xring - 6}] [expr {$xring + 6}] 0.29
rect m1 [expr {$xring - 6.145}] $yring [expr {$xring + 6.145}] $vdd_y

# detector capacitor beyond the channel ends, bottom plate to vss, top plate to det
lassign [device cdet sky130_fd_pr__cap_mim_m3_1 {w 10 l 10}] kx1 ky1 kx2 ky2
load cdet -silent
lassign [probe capm -50 -50 50 50] tx1 ty1 tx2 ty2
load $top -silent
set xcap [expr {max($nmos_right, $pmos_right) + 2.0 - $kx1}]
set ycap [expr {[dict get $track_y det] + 0.0}]
place cdet $xcap $ycap

# channel tracks, ending short of the capacitor
dict for {net y} $track_y {
    hwire m2 $y 0.6 [expr {$xcap + $kx1 - 1.4}] 0.3
}

# top plate: metal4 west of the plate, down to the det track
set xdet [expr {$xcap + $kx1 - 1.6}]
rect m4 $xdet [expr {$ycap - 1.0}] [expr {$xcap + $tx1 + 1.0}] [expr {$ycap + 1.0}]
via3 $xdet $ycap
via2 $xdet $ycap
# bottom plate: metal3 south to the vss rail
set xbot [expr {$xcap + ($kx1 + $kx2) / 2}]
vwire m3 $xbot [expr {$ycap + $ky1}] $vss_y 0.6
via2 $xbot $vss_y
via1 $xbot $vss_y

# port and probe labels on metal
pin vdd m1 1.0 $vdd_y 1
pin vss m1 1.0 $vss_y 2
pin vgn m2 1.0 [dict get $track_y vgn] 3
pin vgp m2 1.0 [dict get $track_y vgp] 4
pin pd m2 1.0 [dict get $track_y pd] 5
foreach net {det detb dead norm pdb copyx} {
    pin $net m2 1.0 [dict get $track_y $net]
}

select top cell
save $top
gds write $top
quit -noprompt
