# mirror.tcl: the drawn 10:1 push-pull mirror (cir/mirror.sp), written as build/layout/mirror.gds.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/mirror.tcl
#
# run from the project's root. The devices are the kit's generators (sg13g2::sg13_hv_pmos and
# sg13_hv_nmos through magic::gencell) and its guard-ring procedure; the wiring is drawn here.
#
# Floor plan, top to bottom:
#   PMOS mirror array: the 12 units of 800/5.2 as 96 slices of four 25 um fingers in 8 rows of 12
#     slices (one generated device a row, so the sources, all at VDD, share diffusion), a dummy of
#     two fingers at each end of each row, n-tap strips between the rows and a ring round the
#     array (25 um fingers keep every point of P+ within 20 um of an n-tie, LU.a). The output units
#     ISRC (S) and sink feed (K) take the two middle slices of each row, S left and K right in even
#     rows and the other way round in odd rows: both centroids sit at the array's centre.
#   PMOS cascodes: the ten input cascodes as one device (40 x 25 um, its n-well tied to G), the
#     output cascodes of S and K each in an n-well of its own tied to its source.
#   NMOS cascodes (10 um fingers) in p-tap rings.
#   NMOS pair: 2 x 640/9 as four rows of sixteen 20 um fingers, drains in the order A B B A B A A B
#     in every row (A: diode GN, B: output XN, each drain shared by two fingers), a dummy at each
#     end of each row, p-tie strips between the rows and a p-tap ring round them (20 um fingers
#     keep every point of N+ within 20 um of a p-tie, LU.b).
# Wiring: gate straps and diode links in Metal1/Metal2 as the generator leaves them, horizontal
# buses in Metal3 over the devices, vertical trunks in Metal4. Ports labelled on Metal3 in the
# top cell: DRAIN ISRC ISNK VDD VSS.
# The layout's cells are named lay_mirror_*, apart from the schematic's subcircuits.

set top mirror
set out build/layout
file mkdir $out
random seed 1
drc off
load $top -silent
box 0 0 0 0

# --- device cells from the kit's generators ----------------------------------------------------
proc mkdev {name type args} {
    global top
    set before [cellname list children $top]
    box 0 0 0 0
    magic::gencell sg13g2::$type lay_tmp {*}$args
    foreach c [cellname list children $top] { if {[lsearch $before $c] < 0} { set new $c } }
    select cell lay_tmp
    delete
    cellname rename $new $name
}
set common {conn_gates 1 viagate 100 viasrc 90 viadrn 90 doports 0}
mkdev lay_mirror_prow sg13_hv_pmos w 25 l 5.2 nf 48 guard 0 {*}$common
mkdev lay_mirror_pdum sg13_hv_pmos w 25 l 5.2 nf 2 guard 0 {*}$common
mkdev lay_mirror_pcin sg13_hv_pmos w 25 l 1 nf 40 guard 1 {*}$common
mkdev lay_mirror_pcout sg13_hv_pmos w 25 l 1 nf 4 guard 1 {*}$common
mkdev lay_mirror_ncas sg13_hv_nmos w 10 l 1 nf 2 guard 1 {*}$common
mkdev lay_mirror_nrow sg13_hv_nmos w 20 l 9 nf 16 guard 0 {*}$common
mkdev lay_mirror_ndum sg13_hv_nmos w 20 l 9 nf 2 guard 0 {*}$common
load $top

# place a cell with its origin (the device's centre) at x y
proc place {cell x y} {
    box position ${x}um ${y}um
    getcell $cell child 0 0
}

# --- drawing helpers (microns) -----------------------------------------------------------------
proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}
# a via of 0.2 x 0.2 centred at x y, with 0.6 x 0.6 of both metals round it
proc via {n x y} {
    set lo [lindex {m1 m2 m3 m4} [expr {$n - 1}]]
    set hi [lindex {m1 m2 m3 m4 m5} $n]
    rect $lo [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect $hi [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
# via2 on a strip's 0.2 um Metal2 (no side enclosure needed along the strip)
proc v2strip {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}
# Metal3 horizontal bus, centred on y, 1.2 um tall
proc bus {x0 x1 y} { rect m3 $x0 [expr {$y - 0.6}] $x1 [expr {$y + 0.6}] }
# Metal4 vertical trunk, 1 um wide
proc trunk {x y0 y1} { rect m4 [expr {$x - 0.5}] $y0 [expr {$x + 0.5}] $y1 }
# Metal1 link from a strip's end to the gate strap (the diode connection), top and bottom;
# hw: half the finger width
proc diode {x yc hw} {
    rect m1 [expr {$x - 0.15}] [expr {$yc + $hw - 0.3}] [expr {$x + 0.15}] [expr {$yc + $hw + 0.2}]
    rect m1 [expr {$x - 0.15}] [expr {$yc - $hw - 0.2}] [expr {$x + 0.15}] [expr {$yc - $hw + 0.3}]
}
# the dummies at both ends of a row (centres xcs, strips dxs from each): every strip tied to the
# gate strap (diode) and to the strip line at y
proc dummies {xcs dxs yc hw y} {
    foreach xd $xcs {
        foreach dx $dxs {
            diode [expr {$xd + $dx}] $yc $hw
            v2strip [expr {$xd + $dx}] $y
        }
    }
}
# a ring's vertical side at xr (dir -1 left, +1 right) to Metal3 at y: a Metal1 tab outwards,
# via1 and via2 on it
proc ringtap {xr dir y} {
    set xo [expr {$xr + $dir * 1.3}]
    set xv [expr {$xr + $dir * 0.9}]
    rect m1 [expr {min($xr, $xo)}] [expr {$y - 0.3}] [expr {max($xr, $xo)}] [expr {$y + 0.3}]
    via 1 $xv $y
    via 2 $xv $y
}
# a guard ring of the kit's procedure, centred at cx cy, contact centres gw x gh apart; its
# diffusion 0.6 um wide, so that the thick-oxide layer round it is wide enough (TGO.f)
proc ring {cx cy gw gh kind} {
    if {$kind == "n"} {
        set p [dict merge $sg13g2::ruleset [dict create plus_diff_type hvnsd plus_contact_type hvnsc \
            sub_type nwell guard_sub_type nwell guard_sub_surround 0.62 full_metal 1 diff_width 0.6]]
    } else {
        set p [dict merge $sg13g2::ruleset [dict create plus_diff_type hvpsd plus_contact_type hvpsc \
            sub_type psub guard_sub_type psub guard_sub_surround 0 full_metal 1 diff_width 0.6]]
    }
    box position ${cx}um ${cy}um
    box size 0 0
    sg13g2::guard_ring $gw $gh $p
}
# a horizontal tie strip (0.6 um; kind n: n-tap, p: p-tap) from x0 to x1 at y, joining the
# ring's sides in diffusion and Metal1
proc tie {kind x0 x1 y} {
    set d hv${kind}sd
    rect $d $x0 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
    rect m1 $x0 [expr {$y - 0.08}] $x1 [expr {$y + 0.08}]
    box position [expr {($x0 + $x1) / 2.0}]um ${y}um
    box size 0 0
    sg13g2::draw_contact [expr {$x1 - $x0 - 0.6}] 0 0.07 0.05 0.16 $d hv${kind}sc m1 horz
}
# a Metal3 rail at y across a ring centred at xc with sides at xc -+ xr, tapped to both sides
proc rail {xc xr y} {
    bus [expr {$xc - $xr - 1.5}] [expr {$xc + $xr + 1.5}] $y
    ringtap [expr {$xc - $xr}] -1 $y
    ringtap [expr {$xc + $xr}] 1 $y
}

# --- PMOS mirror array -------------------------------------------------------------------------
set pp 5.58                   ;# finger pitch at l = 5.2
set nrows 8
set rowp 27.0                 ;# row pitch: 25 um fingers, an n-tap strip between rows
proc pstrip {k} { return [expr {-133.92 + 5.58 * $k}] }
set xdum 140.8
set xring 148.0
for {set r 0} {$r < $nrows} {incr r} {
    set yc [expr {$r * $rowp}]
    place lay_mirror_prow 0 $yc
    place lay_mirror_pdum -$xdum $yc
    place lay_mirror_pdum $xdum $yc
    # output slices: 5 and 6 (strips 21, 23 and 25, 27)
    if {$r % 2 == 0} { set sS {21 23}; set sK {25 27} } else { set sS {25 27}; set sK {21 23} }
    for {set k 0} {$k <= 48} {incr k} {
        set x [pstrip $k]
        if {$k % 2 == 0} {
            v2strip $x [expr {$yc + 6}]
        } elseif {[lsearch $sS $k] >= 0} {
            v2strip $x [expr {$yc - 2}]
        } elseif {[lsearch $sK $k] >= 0} {
            v2strip $x [expr {$yc - 6}]
        } else {
            diode $x $yc 12.5
        }
    }
    # dummies: every strip and the gate at VDD
    dummies [list -$xdum $xdum] {-5.58 0 5.58} $yc 12.5 [expr {$yc + 6}]
    rail 0 $xring [expr {$yc + 6}]
    bus -17.5 17.5 [expr {$yc - 2}]
    bus -17.5 17.5 [expr {$yc - 6}]
    via 3 -2.79 [expr {$yc - 2}]
    via 3 2.79 [expr {$yc - 6}]
    # gate straps of neighbouring rows joined in Metal2 across the n-tap strip
    if {$r > 0} {
        foreach k {2 23 46} {
            set xg [expr {[pstrip $k] + 2.79}]
            rect m2 [expr {$xg - 0.4}] [expr {$yc - $rowp + 12.6}] [expr {$xg + 0.4}] [expr {$yc - 12.6}]
        }
    }
}
set ytop [expr {($nrows - 1) * $rowp}]
# n-tap ring (VDD) round the array and strips between the rows
ring 0 [expr {$ytop / 2.0}] [expr {2 * $xring}] [expr {$ytop + $rowp}] n
for {set r 1} {$r < $nrows} {incr r} {
    tie n -$xring $xring [expr {$r * $rowp - $rowp / 2.0}]
}
rect nwell [expr {-$xring - 0.8}] [expr {-$rowp / 2.0 - 0.8}] [expr {$xring + 0.8}] [expr {$ytop + $rowp / 2.0 + 0.8}]

# trunks of the output units' drains, XS and XK, down to their cascodes
set yc [expr {-40.0}]                    ;# PMOS cascodes' centre line
trunk -2.79 [expr {$yc + 3.5}] [expr {$ytop - 1.5}]
trunk 2.79 [expr {$yc + 3.5}] [expr {$ytop - 5.5}]
via 3 -2.79 [expr {$yc + 4}]
via 3 2.79 [expr {$yc + 4}]

# G: the bottom row's gate strap, through a gate pad, to the input cascode's source bus
set xg [expr {[pstrip 16] + 2.79}]
via 2 $xg -12.72
via 3 $xg -12.72
trunk $xg [expr {$yc + 3.5}] -12.4
via 3 $xg [expr {$yc + 4}]

# --- PMOS cascodes -----------------------------------------------------------------------------
set xcin -60.0
place lay_mirror_pcin $xcin $yc
set xcs -12.0
set xck 12.0
place lay_mirror_pcout $xcs $yc
place lay_mirror_pcout $xck $yc
# input cascode: even strips (sources) to G, odd strips (drains) to the gate strap (DRAIN)
for {set k 0} {$k <= 40} {incr k} {
    set x [expr {$xcin - 27.6 + 1.38 * $k}]
    if {$k % 2 == 0} { v2strip $x [expr {$yc + 4}] } else { diode $x $yc 12.5 }
}
set rcin 28.11
rail $xcin $rcin [expr {$yc + 4}]
# output cascodes: even strips (sources) to XS / XK and the ring, odd strips (drains) to ISRC / NIN
set rco 3.27
foreach {xc ybus lo hi} [list $xcs [expr {$yc + 4}] [expr {$xcs - $rco - 1.5}] -2.2 \
                             $xck [expr {$yc + 4}] 2.2 [expr {$xck + $rco + 1.5}]] {
    foreach k {0 2 4} { v2strip [expr {$xc - 2.76 + 1.38 * $k}] $ybus }
    foreach k {1 3} { v2strip [expr {$xc - 2.76 + 1.38 * $k}] [expr {$yc - 4}] }
    bus $lo $hi $ybus
    ringtap [expr {$xc - $rco}] -1 $ybus
    ringtap [expr {$xc + $rco}] 1 $ybus
}
# ISRC bus under the S cascode, NIN bus under the K cascode (on to the NMOS cascodes)
bus [expr {$xcs - 3.2}] [expr {$xcs + 3.2}] [expr {$yc - 4}]
bus [expr {$xck - 3.2}] 28.5 [expr {$yc - 4}]
# DRAIN: Metal3 line above the cascodes, from the gate pads (via2) of all three
set ydr [expr {$yc + 16}]
bus [expr {$xcin - 27}] [expr {$xck + 1.5}] $ydr
foreach x [list [expr {$xcin - 27.6 + 1.38 * 5 + 0.69}] [expr {$xcin - 27.6 + 1.38 * 20 + 0.69}] \
               [expr {$xcin - 27.6 + 1.38 * 35 + 0.69}] [expr {$xcs - 0.69}] [expr {$xck - 0.69}]] {
    via 2 $x [expr {$yc + 12.72}]
    rect m3 [expr {$x - 0.3}] [expr {$yc + 12.72}] [expr {$x + 0.3}] $ydr
}

# --- NMOS cascodes -----------------------------------------------------------------------------
set yn -75.0
set xni 20.0
set xno 40.0
place lay_mirror_ncas $xni $yn
place lay_mirror_ncas $xno $yn
# NIN: trunk from the K cascode's drain bus down to a Metal3 line over both NMOS cascodes' gates
trunk 28.0 [expr {$yn + 8.5}] [expr {$yc - 3.5}]
via 3 28.0 [expr {$yc - 4}]
set ynin [expr {$yn + 9}]
bus [expr {$xni - 1.5}] [expr {$xno + 1.5}] $ynin
via 3 28.0 $ynin
foreach x [list [expr {$xni - 0.69}] [expr {$xno - 0.69}]] {
    via 2 $x [expr {$yn + 5.22}]
    rect m3 [expr {$x - 0.3}] [expr {$yn + 5.22}] [expr {$x + 0.3}] $ynin
}
# input NMOS cascode: drain (middle strip) to its gate (NIN); sources to GN
diode $xni $yn 5.0
foreach dx {-1.38 1.38} { v2strip [expr {$xni + $dx}] [expr {$yn - 2}] }
bus 13.5 [expr {$xni + 2.0}] [expr {$yn - 2}]
# output NMOS cascode: drain to ISNK, sources to XN
v2strip $xno [expr {$yn + 2}]
bus [expr {$xno - 1.0}] [expr {$xno + 1.0}] [expr {$yn + 2}]
foreach dx {-1.38 1.38} { v2strip [expr {$xno + $dx}] [expr {$yn - 2}] }
bus [expr {$xno - 2.0}] [expr {$xno + 2.5}] [expr {$yn - 2}]
# their rings to a VSS line below
set yvss [expr {$yn - 9}]
bus -97.2 [expr {$xno + 2}] $yvss
foreach x [list $xni $xno] {
    set yr [expr {$yn - 5.59}]
    rect m1 [expr {$x - 0.3}] [expr {$yr - 1.3}] [expr {$x + 0.3}] [expr {$yr + 0.08}]
    via 1 $x [expr {$yr - 0.9}]
    via 2 $x [expr {$yr - 0.9}]
    rect m3 [expr {$x - 0.3}] $yvss [expr {$x + 0.3}] [expr {$yr - 0.9}]
}

# --- NMOS pair ---------------------------------------------------------------------------------
# four rows of sixteen 20 um fingers, p-tie strips between the rows: no part of the N+ lies more
# than 11 um from a p-tie (LU.b: 20 um; `make latchup`)
set nnrows 4
set nrowp 22.0                ;# 20 um fingers, a p-tie strip between rows
set yrtop -99.5               ;# the top row's centre line; the ring's top side stays at -88.5
set xnd 85.72
proc nstrip {k} { return [expr {-75.04 + 9.38 * $k}] }
set xnr 97.0
set xgn [expr {[nstrip 9] + 4.69}]
for {set r 0} {$r < $nnrows} {incr r} {
    set ycn [expr {$yrtop - $r * $nrowp}]
    place lay_mirror_nrow 0 $ycn
    place lay_mirror_ndum -$xnd $ycn
    place lay_mirror_ndum $xnd $ycn
    # drains (odd strips) in the order A B B A B A A B in every row: A (1 7 11 13) diode to GN,
    # B (3 5 9 15) to XN; sources (even strips) to VSS
    for {set k 0} {$k <= 16} {incr k} {
        set x [nstrip $k]
        if {$k % 2 == 0} {
            v2strip $x [expr {$ycn + 4}]
        } elseif {[lsearch {3 5 9 15} $k] >= 0} {
            v2strip $x [expr {$ycn - 4}]
        } else {
            diode $x $ycn 10.0
        }
    }
    dummies [list -$xnd $xnd] {-9.38 0 9.38} $ycn 10.0 [expr {$ycn + 4}]
    # VSS bus to the ring's sides and the VSS trunk; XN bus to the XN trunk
    rail 0 $xnr [expr {$ycn + 4}]
    via 3 -90.0 [expr {$ycn + 4}]
    bus [expr {[nstrip 3] - 0.5}] [expr {[nstrip 15] + 0.5}] [expr {$ycn - 4}]
    via 3 42.0 [expr {$ycn - 4}]
    # gate straps (GN) of neighbouring rows joined in Metal2 across the p-tie strip
    if {$r > 0} {
        foreach k {0 7 15} {
            set xg [expr {[nstrip $k] + 4.69}]
            rect m2 [expr {$xg - 0.4}] [expr {$ycn + 10.1}] [expr {$xg + 0.4}] [expr {$ycn + $nrowp - 10.1}]
        }
    }
}
set ybot [expr {$yrtop - ($nnrows - 1) * $nrowp}]
# p-tap ring (VSS) round the pair and strips between the rows
ring 0 [expr {($yrtop + $ybot) / 2.0}] [expr {2 * $xnr}] [expr {$nnrows * $nrowp}] p
for {set r 1} {$r < $nnrows} {incr r} {
    tie p -$xnr $xnr [expr {$yrtop - $r * $nrowp + $nrowp / 2.0}]
}
# GN: from the input NMOS cascode's sources to the top row's top gate strap
trunk $xgn [expr {$yrtop + 9.9}] [expr {$yn - 1.5}]
via 3 $xgn [expr {$yn - 2}]
via 2 $xgn [expr {$yrtop + 10.22}]
via 3 $xgn [expr {$yrtop + 10.22}]
# XN: from the output NMOS cascode's sources to the B drains of every row
trunk 42.0 [expr {$ybot - 4.5}] [expr {$yn - 1.5}]
via 3 42.0 [expr {$yn - 2}]
# VSS: the cascodes' line to every row's VSS bus
trunk -90.0 [expr {$ybot + 3.5}] [expr {$yvss + 0.5}]
via 3 -90.0 $yvss

# --- ports, on Metal3 in the top cell ---------------------------------------------------------
proc addport {name x y idx} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c m3
    select area label
    port make $idx
}
addport DRAIN [expr {$xcin}] $ydr 1
addport ISRC $xcs [expr {$yc - 4}] 2
addport ISNK $xno [expr {$yn + 2}] 3
addport VDD 0 [expr {$ytop + 6}] 4
addport VSS 0 [expr {$yrtop + 4}] 5

select top cell
puts "mirror: bounding box [box values] um"
# Magic's own rule check, for information (the sign-off runs the kit's KLayout deck)
drc on
drc catchup
drc count total
gds write $out/$top.gds
puts "mirror: wrote $out/$top.gds"
quit -noprompt
