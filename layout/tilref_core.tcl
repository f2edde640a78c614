# tilref_core layout from the kit's Magic device generators, wired by hand
#
# Layers by direction: m1 inside the devices, m2 vertical stubs from device
# terminals, m3 horizontal tracks, m4 vertical links between the channels.
# Coordinates are in um with two PMOS rows on top, the resistor array, the
# M1/M2 row and the M5 pocket below it.

source [file join [file dirname [info script]] helpers.tcl]
foreach name {tilref_core tilref_core_m3 tilref_core_m4 tilref_core_n tilref_core_m5 tilref_core_r} {
    file delete -force $name.mag
}

# device cells
# PMOS fingers of 25/10, short enough for the latch-up rule's 15 um to the well taps
set pw 25
set pl 10
set ppitch [expr {$pl + 0.29}]
device tilref_core_m3 sky130_fd_pr__pfet_01v8_lvt [list w $pw l $pl nf 6]
device tilref_core_m4 sky130_fd_pr__pfet_01v8_lvt [list w $pw l $pl nf 10]

# NMOS units of 4/8, each with its own diffusion
set nl 8
set npitch [expr {$nl + 0.86}]
set nside [expr {$nl / 2.0 + 0.145}]
device tilref_core_n sky130_fd_pr__nfet_01v8_lvt [list w 4 l $nl nf 11 doverlap 0]
device tilref_core_m5 sky130_fd_pr__nfet_01v8_lvt [list w 4 l $nl nf 3 doverlap 0]

# resistor segments, res_high_po_1p41 l=25, with a dummy at each end
set rpitch 1.89
device tilref_core_r sky130_fd_pr__res_high_po_1p41 {l 25 nx 52}

load tilref_core

# floorplan
set yp1 45.0
set yp2 75.2
set xr -72.0
set xn 31.0
set x5 102.0
set track [dict create \
    t_ns3r 96.2 t_ns3 95.0 t_vgn 93.8 t_itot 92.6 t_vdd 91.4 t_vgp 90.2 \
    vgp 30.0 vdd 28.8 itot 27.6 vgn 26.4 ns3 25.2 ns3r 24.0 \
    r_ns3r 21.8 r_ns3 20.6 u_vdd 19.4 r_t2 18.2 r_t1 17.0 n_vgn 5.0 \
    l_rj -17.0 vss -18.2 nr1 -19.4 n1 -20.6 l_vgp -21.8]

# PMOS rows
# Each row holds M3, M3r, the interdigitated M4/M4r group (A B B A), M3r, M3,
# each in its own well; the upper row is wired upwards to its own tracks.
# Strip lists run d0..dnf, and the outer fingers are dummies.
proc pmos {cell xc yc nf strips side prefix} {
    global ppitch pw
    place $cell $xc $yc
    set half [expr {$pw / 2.0}]
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$xc + ($j - $nf / 2.0) * $ppitch}]
        stub $x [expr {$yc + $side * ($half - 0.35)}] $prefix[lindex $strips $j]
    }
    for {set k 1} {$k < $nf - 1} {incr k} {
        set x [expr {$xc + ($k - ($nf - 1) / 2.0) * $ppitch}]
        stub $x [expr {$yc + $side * ($half + 0.32)}] ${prefix}vgp
    }

    # dummy gates to the outer strips, on the far side from the stubs
    set xa [expr {$xc - $nf / 2.0 * $ppitch}]
    set xb [expr {$xc + $nf / 2.0 * $ppitch}]
    set y1 [expr {$yc - $side * ($half - 0.4)}]
    set y2 [expr {$yc - $side * ($half + 0.435)}]
    rect m1 [expr {$xa - 0.115}] $y1 [expr {$xa + 1.0}] $y2
    rect m1 [expr {$xb - 1.0}] $y1 [expr {$xb + 0.115}] $y2

    # well ring to the outer strips, which carry the source net
    set ring [expr {$nf / 2.0 * $ppitch + 0.57}]
    rect li [expr {$xc - $ring - 0.085}] [expr {$yc - 1}] [expr {$xa + 0.085}] [expr {$yc + 1}]
    rect li [expr {$xb - 0.085}] [expr {$yc - 1}] [expr {$xc + $ring + 0.085}] [expr {$yc + 1}]
}

set m3strips {ns3 ns3 vgn ns3 vgn ns3 ns3}
set m3rstrips {ns3r ns3r itot ns3r itot ns3r ns3r}
set m4strips {vdd vdd vgp vdd itot vdd itot vdd vgp vdd vdd}
set m3half [expr {3 * $ppitch + 0.835}]
set m4half [expr {5 * $ppitch + 0.835}]
set x3 [expr {$m4half + 2.0 + $m3half}]
set x3a [expr {$x3 + 2 * $m3half + 2.0}]
foreach {yc side prefix} [list $yp1 -1 "" $yp2 1 t_] {
    pmos tilref_core_m3 -$x3a $yc 6 $m3strips $side $prefix
    pmos tilref_core_m3 -$x3 $yc 6 $m3rstrips $side $prefix
    pmos tilref_core_m4 0 $yc 10 $m4strips $side $prefix
    pmos tilref_core_m3 $x3 $yc 6 $m3rstrips $side $prefix
    pmos tilref_core_m3 $x3a $yc 6 $m3strips $side $prefix
}
set xedge [expr {$x3a + 3 * $ppitch}]
foreach {net x} {vgp -172 vdd -168 itot -164 vgn 164 ns3 168 ns3r 172} {
    track $net -$xedge $xedge
    track t_$net -$xedge $xedge
    link $x $net t_$net
}

# M1/M2 row: dummy, four M2 units, M1, four M2 units, dummy
place tilref_core_n $xn 0
for {set k 0} {$k <= 10} {incr k} {
    set u [expr {$xn + ($k - 5) * $npitch}]
    set left [expr {$u - $nside}]
    set right [expr {$u + $nside}]
    if {$k == 0 || $k == 10} {
        stub $left -1.4 vss
        stub $right -1.4 vss
    } elseif {$k == 5} {
        stub $left -1.4 vss
        stub $right -1.4 n1
    } elseif {$k < 5} {
        stub $left -1.4 nr1
        stub $right -1.4 l_vgp
        stub $u 2.275 n_vgn
    } else {
        stub $left -1.4 l_vgp
        stub $right -1.4 nr1
        stub $u 2.275 n_vgn
    }
}

# dummy gates to vss and the M1 gate to its drain
set u0 [expr {$xn - 5 * $npitch}]
set u5 $xn
set u10 [expr {$xn + 5 * $npitch}]
rect m1 [expr {$u0 - $nside - 0.115}] 1.5 [expr {$u0 - $nside + 1.0}] 2.39
rect m1 [expr {$u5 + $nside - 1.0}] 1.5 [expr {$u5 + $nside + 0.115}] 2.39
rect m1 [expr {$u10 + $nside - 1.0}] 1.5 [expr {$u10 + $nside + 0.115}] 2.39

# substrate ring to the dummies' outer strips
set outer [expr {5 * $npitch + $nside}]
rect li [expr {$xn - $outer - 0.655}] -0.5 [expr {$xn - $outer + 0.085}] 0.5
rect li [expr {$xn + $outer - 0.085}] -0.5 [expr {$xn + $outer + 0.655}] 0.5

# M5 pocket: dummy, M5, dummy in a p-well of their own inside a deep n-well
place tilref_core_m5 $x5 0
for {set k 0} {$k <= 2} {incr k} {
    set u [expr {$x5 + ($k - 1) * $npitch}]
    stub [expr {$u - $nside}] -1.4 n1
    if {$k != 1} {
        stub [expr {$u + $nside}] -1.4 n1
    }
}
stub $x5 2.275 n_vgn
set v0 [expr {$x5 - $npitch}]
set v2 [expr {$x5 + $npitch}]
rect m1 [expr {$v0 - $nside - 0.115}] 1.5 [expr {$v0 - $nside + 1.0}] 2.39
rect m1 [expr {$x5 + $nside - 1.0}] 1.5 [expr {$x5 + $nside + 0.115}] 2.39
rect m1 [expr {$v2 + $nside - 1.0}] 1.5 [expr {$v2 + $nside + 0.115}] 2.39
set outer [expr {$npitch + $nside}]
rect li [expr {$x5 - $outer - 0.655}] -0.5 [expr {$x5 - $outer + 0.085}] 0.5
rect li [expr {$x5 + $outer - 0.085}] -0.5 [expr {$x5 + $outer + 0.655}] 0.5

# deep n-well with its n-well ring on vdd
box [format %.3f [expr {$x5 - 15.285}]]um -4.495um [format %.3f [expr {$x5 + 15.285}]]um 4.495um
sky130::deep_nwell_draw
mcon [expr {$x5 + 10}] 4.525
rect m1 [expr {$x5 + 10 - 0.145}] 4.525 [expr {$x5 + 10 + 0.145}] 6.0
stub [expr {$x5 + 10}] 6.0 u_vdd

# resistor array
# 50 segments between the end dummies: R1 in three runs, R3 and R3r pairs
# placed symmetrically (R1 1-10, R3 11-12, R3r 13-14, R1 15-36, R3r 37-38,
# R3 39-40, R1 41-50)
place tilref_core_r $xr 0
proc seg {i} {expr {$::xr + ($i - 25.5) * $::rpitch}}
proc strap {i j side} {
    rect m1 [seg $i] [expr {$side * 12.445}] [seg $j] [expr {$side * 14.55}]
}

foreach {first last} {1 10 15 36 41 50} {
    for {set i $first} {$i < $last} {incr i} {
        strap $i [expr {$i + 1}] [expr {($i - $first) % 2 == 0 ? 1 : -1}]
    }
}
foreach i {11 13 37 39} {
    strap $i [expr {$i + 1}] -1
}
stub [seg 1] -13.5 nr1
stub [seg 50] -13.5 vss
foreach i {10 15 36 41} {
    stub [seg $i] -13.5 l_rj
}
stub [seg 11] 13.5 u_vdd
stub [seg 13] 13.5 u_vdd
stub [seg 12] 13.5 r_t1
stub [seg 39] 13.5 r_t1
stub [seg 14] 13.5 r_t2
stub [seg 37] 13.5 r_t2
stub [seg 40] 13.5 r_ns3
stub [seg 38] 13.5 r_ns3r

# dummy segments shorted to vss, and the substrate ring with them
foreach i {0 51} {
    rect m1 [expr {[seg $i] - 0.3}] -14.55 [expr {[seg $i] + 0.3}] 14.55
    stub [seg $i] -13.5 vss
}
rect li [expr {[seg 0] - 1.355}] 13.0 [expr {[seg 0] - 0.6}] 14.0
rect li [expr {[seg 51] + 0.6}] 13.0 [expr {[seg 51] + 1.355}] 14.0

# tracks of the lower groups
track r_t1 [seg 12] [seg 39]
track r_t2 [seg 14] [seg 37]
track l_rj [seg 10] [seg 15]
track l_rj [seg 36] [seg 41]
track r_ns3 [expr {$xr - 40}] [seg 40]
track r_ns3r [expr {$xr - 38}] [seg 38]
track u_vdd [seg 11] [expr {$x5 + 10}]
track n_vgn [expr {$xn - 46}] $x5
track vss [seg 0] [expr {$u10 + $nside}]
track nr1 [seg 1] [expr {$xn + 4 * $npitch + $nside}]
track n1 [expr {$u5 + $nside}] [expr {$v2 + $nside}]
track l_vgp [expr {$xn - 4 * $npitch + $nside}] [expr {$xn + 46}]

# links to the PMOS channel
link [expr {$xr - 40}] r_ns3 ns3
link [expr {$xr - 38}] r_ns3r ns3r
link [expr {$xn - 46}] n_vgn vgn
link [expr {$xn + 10}] u_vdd vdd
link [expr {$xn + 46}] l_vgp vgp

# ports
set portnum 1
foreach {net x} [list vdd 0 vss [seg 2] vgn 0 vgp 0 itot 0] {
    set y [dict get $track $net]
    box [format %.3f $x]um [format %.3f $y]um [format %.3f $x]um [format %.3f $y]um
    label $net c metal3
    port make $portnum
    incr portnum
}

cellname delete (UNNAMED)
select top cell
writeall force
gds write tilref_core.gds
quit -noprompt
