# osc_core_procs.tcl: the drawing procs of layout/osc_core.tcl (Magic, IHP SG13G2), sourced by it.
#
# Every block is drawn the same way: devices from the kit's generators in rows, each row with a
# channel above it. Each terminal rises on Metal3 straight up to its net's Metal4 track in that
# channel; a net on tracks of several channels, or a port, gets a Metal5 spine near the middle of
# its terminals, and a port goes on up to the block's top edge. Metal1/Metal2 stay inside the
# generators' cells (with the generators' own vias) and their gate straps, so nothing crosses
# anything of another net: stubs are vertical Metal3 at distinct x, tracks horizontal Metal4 at
# distinct y, spines vertical Metal5 kept apart from each other and from the MIM plates.
# A block placed in a row of its parent is one more item whose terminals are its ports, Metal5 at
# its top edge. Sizes are in um; the devices, sizes and nets come from the block's subcircuit in
# cir/, so the layout cannot drift from the netlist that LVS compares it with.

set PITCH 0.6            ;# Metal4 track pitch: 0.2 wide, 0.4 apart (M4.b 0.21; less coupling)
set apart {}             ;# net pairs {A B} kept a track apart in a channel (see channel)
set polarity {}          ;# net -> +1 or -1: neighbours of opposite sign kept a track apart

proc s {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [s $x1] [s $y1] [s $x2] [s $y2]
    paint $layer
}
# wires 0.2 wide: vertical at x, horizontal at y
proc vw {layer x y1 y2 {w 0.2}} { rect $layer [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2 }
proc hw {layer y x1 x2 {w 0.2}} { rect $layer $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}] }

# via N (1..4) at x y: one 0.19 cut, each metal 0.2 across and 0.3 along its wire (v or h), which
# gives the 0.05 endcap (V*.c1) where the wire ends at the via
proc via {n x y {lo v} {hi v}} {
    set m [list m1 m2 m3 m4 m5]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    foreach lay [list [lindex $m [expr {$n - 1}]] [lindex $m $n]] d [list $lo $hi] {
        if {$d eq "v"} { vw $lay $x [expr {$y - 0.15}] [expr {$y + 0.15}]
        } else { hw $lay $y [expr {$x - 0.15}] [expr {$x + 0.15}] }
    }
}

# a generator cell, made once for each set of parameters
proc gen {device args} {
    global gencache
    set key "$device $args"
    if {![info exists gencache($key)]} {
        set here [dict get $::cell name]
        set gencache($key) [magic::gencell_makecell sg13g2::$device {*}$args]
        load $here
    }
    return $gencache($key)
}
# an instance of cell c with its origin at x y
proc place {c x y} {
    box values 0 0 0 0
    getcell $c child 0 0 parent [s $x]um [s $y]um
}

# --- items: each is a dict with its size about its anchor (l r b t) and a proc that draws it at
# an anchor point and returns its terminals {net x y kind}.

# MOS: per-finger width fw, length l, nf fingers; strips (nf+1 nets, left to right), gates (nf
# nets), bulk. The kit's generator, with gate contacts on top only, puts the strips at a pitch of
# l + 0.38 with Metal2 from -(fw/2 + 0.065) to fw/2 - 0.125, the gate contacts' Metal2 at
# fw/2 + 0.125, and the guard ring's contacts 0.36 out from the outer strips and, with
# set_y_to_guard 0.5, at +-(fw/2 + 0.775): 0.28 further than its default, which leaves the
# 0.4 um from pSD to the gates that pSD.i1 and pSD.j1 ask for on the side with no gate contact.
proc mos {type fw l nf strips gates bulk} {
    set p [expr {$l + 0.38}]
    set ch [expr {$nf * $p / 2.0 + 0.15}]
    set ring [expr {$fw / 2.0 + 0.775 + 0.08}]
    if {$type eq "p"} {
        set xo [expr {$ch + 1.13}]; set yo [expr {$ring + 0.69}]   ;# NWell
    } else {
        set xo [expr {$ch + 0.78}]; set yo [expr {$ring + 0.34}]   ;# ThickGateOx
    }
    return [dict create kind mos type $type fw $fw l $l nf $nf strips $strips gates $gates \
        bulk $bulk l_ $xo r $xo b $yo t $yo]
}
proc draw_mos {it x y} {
    dict with it {}
    set dev [expr {$type eq "p" ? "sg13_hv_pmos" : "sg13_hv_nmos"}]
    set c [gen $dev w $fw l $l nf $nf m 1 guard 1 topc 1 botc 0 set_y_to_guard 0.5 doports 0]
    place $c $x $y
    set p [expr {$l + 0.38}]
    set x0 [expr {$x - $nf * $p / 2.0}]
    set pins {}
    # strips: Via2 near the top; Metal2 0.72 and Metal1 0.45 long at least (M2.d, M1.d: the
    # generator's strips of narrow devices are shorter)
    set yt [expr {$y + $fw / 2.0 - 0.125}]
    for {set j 0} {$j <= $nf} {incr j} {
        set xs [expr {$x0 + $j * $p}]
        vw m2 $xs [expr {$yt - 0.72}] $yt
        rect m1 [expr {$xs - 0.15}] [expr {$yt - 0.55}] [expr {$xs + 0.15}] [expr {$yt - 0.1}]   ;# M1.d under 0.45 um
        via 2 $xs [expr {$yt - 0.15}]
        lappend pins [list [lindex $strips $j] $xs [expr {$yt - 0.15}]]
    }
    # gates: each contact's Metal2 0.6 longer upwards over the ring (M2.d); neighbouring gates of
    # one net joined there by a Metal2 bar, with one Via2 in their middle (fewer, shorter stubs)
    set yg [expr {$y + $fw / 2.0 + 0.125}]
    for {set j 0} {$j < $nf} {set j $k} {
        for {set k $j} {$k < $nf && [lindex $gates $k] eq [lindex $gates $j]} {incr k} {
            vw m2 [expr {$x0 + ($k + 0.5) * $p}] [expr {$yg - 0.145}] [expr {$yg + 0.6}]
        }
        if {$k - $j > 1} { hw m2 [expr {$yg + 0.5}] [expr {$x0 + ($j + 0.5) * $p - 0.1}] [expr {$x0 + ($k - 0.5) * $p + 0.1}] }
        set xg [expr {$x0 + (($j + $k - 1) / 2 + 0.5) * $p}]
        via 2 $xg $yg
        lappend pins [list [lindex $gates $j] $xg $yg]
    }
    # body: a pad on the guard ring's left side, stacked up to Metal3
    set xb [expr {$x0 - 0.15 - 0.36}]
    rect m1 [expr {$xb - 0.15}] [expr {$y - 0.2}] [expr {$xb + 0.15}] [expr {$y + 0.2}]
    via 1 $xb $y
    vw m2 $xb [expr {$y - 0.4}] [expr {$y + 0.4}]
    via 2 $xb $y
    lappend pins [list $bulk $xb $y]
    return $pins
}

# MIM capacitor w x l, top plate net (TopMetal1), bottom plate net (Metal5), in n pieces stacked
# upwards (one MIM may hold 5625 um2 at most, MIM.g), their plates joined by Metal5 and TopMetal1.
# Both plates come down to Metal3 at the top left corner: the bottom plate through Via4 on its
# margin, the top plate through a TopMetal1 tab to a Metal5 island beyond the plate.
proc cap {w l top bot {n 1}} {
    set hx [expr {$w / 2.0 + 0.6}]
    set hy [expr {($n * ($l / $n + 1.2) + ($n - 1) * 1.0) / 2.0}]
    return [dict create kind cap w $w l $l n $n top $top bot $bot l_ $hx r $hx b $hy t [expr {$hy + 2.7}]]
}
proc draw_cap {it x y} {
    dict with it {}
    set lp [s [expr {$l / $n}]]
    set c [gen cap_cmim w $w l $lp doports 0]
    set yt [expr {$y + $b}]
    for {set k 0} {$k < $n} {incr k} {
        set yk [expr {$yt - ($lp + 1.2) / 2.0 - $k * ($lp + 2.2)}]
        place $c $x $yk
        if {$k > 0} {
            set yg [expr {$yk + $lp / 2.0 + 0.6}]
            rect m5 [expr {$x - $w / 2.0 - 0.6}] $yg [expr {$x + $w / 2.0 + 0.6}] [expr {$yg + 1.0}]
            rect m6 [expr {$x - 5.0}] [expr {$yg - 1.5}] [expr {$x + 5.0}] [expr {$yg + 2.5}]
        }
    }
    obstacle [expr {$x - $w / 2.0 - 0.6}] [expr {$x + $w / 2.0 + 0.6}] [expr {$yt - 2 * $b}] [expr {$yt + 2.6}] 0.75
    set xb [expr {$x - $w / 2.0 - 0.3}]
    via 4 $xb [expr {$yt - 0.3}]
    vw m4 $xb [expr {$yt - 0.9}] [expr {$yt - 0.15}]
    via 3 $xb [expr {$yt - 0.3}]
    set xt [expr {$x - $w / 2.0 + 1.5}]
    rect m6 [expr {$xt - 0.82}] [expr {$yt - 2.5}] [expr {$xt + 0.82}] [expr {$yt + 2.6}]
    rect m5 [expr {$xt - 0.82}] [expr {$yt + 0.9}] [expr {$xt + 0.82}] [expr {$yt + 2.6}]
    rect via5 [expr {$xt - 0.31}] [expr {$yt + 1.65}] [expr {$xt + 0.31}] [expr {$yt + 2.27}]
    via 4 $xt [expr {$yt + 1.2}]
    vw m4 $xt [expr {$yt + 1.05}] [expr {$yt + 1.8}]
    via 3 $xt [expr {$yt + 1.2}]
    return [list [list $bot $xb [expr {$yt - 0.3}]] [list $top $xt [expr {$yt + 1.2}]]]
}

# rppd w x l (bar 0, no guard ring: the substrate is VSS), upright; its ends' Metal2 pads carry
# Via2 at x -/+0.23 so that the lower end's stub passes the upper end's via.
# Magic writes rppd without EXTBlock (111/0), which the kit's extraction needs: a one-rectangle
# GDS cell over the resistor's pSD adds it.
proc res {w l n1 n2} {
    set hy [expr {$l / 2.0 + 0.95}]
    return [dict create kind res w $w l $l n1 $n1 n2 $n2 l_ 1.3 r 1.3 b $hy t $hy]
}
proc draw_res {it x y} {
    global extblock
    dict with it {}
    place [gen rppd w $w l $l bar 0 guard 0 doports 0] $x $y
    set ye [expr {$l / 2.0 + 0.24}]
    via 2 [expr {$x - 0.23}] [expr {$y + $ye}]
    via 2 [expr {$x + 0.23}] [expr {$y - $ye}]
    # EXTBlock over the resistor's pSD (w + 0.36 across, l + 1.22 along)
    set name extblock_[string map {. p} ${w}x${l}]
    if {![info exists extblock($name)]} {
        set f [file join $::builddir $name.gds]
        set hx [expr {round(($w / 2.0 + 0.18) * 1000)}]; set hy [expr {round(($l / 2.0 + 0.61) * 1000)}]
        gds_rect_cell $f $name 111 0 -$hx -$hy $hx $hy
        set here [dict get $::cell name]
        gds readonly true; gds read $f; gds readonly false
        load $here
        set extblock($name) 1
    }
    place $name $x $y
    return [list [list $n1 [expr {$x - 0.23}] [expr {$y + $ye}]] [list $n2 [expr {$x + 0.23}] [expr {$y - $ye}]]]
}

# a block drawn before: its ports stand on its top edge at Metal5 (see finish); map renames them
proc block {name map} {
    global blocks
    lassign [dict get $blocks $name] wd ht ports m5
    return [dict create kind block name $name map $map ports $ports m5 $m5 l_ 0 r $wd b 0 t $ht]
}
proc draw_block {it x y} {
    dict with it {}
    place $name $x $y
    foreach o $m5 {
        lassign $o x1 x2 y1 y2 room
        obstacle [expr {$x + $x1}] [expr {$x + $x2}] [expr {$y + $y1}] [expr {$y + $y2}] $room
    }
    set pins {}
    foreach {port px} $ports {
        set net [expr {[dict exists $map $port] ? [dict get $map $port] : $port}]
        lappend pins [list $net [expr {$x + $px}] [expr {$y + $t}] 5]
    }
    return $pins
}

# --- rows, channels, spines
# the room between the outlines of two neighbours in a row (mos: {type bulk}; x: anything else).
# NMOS outlines are their ThickGateOx, PMOS outlines their NWell, which reaches 0.35 beyond the
# ThickGateOx: two NMOS abut (ThickGateOx merged, guard rings 0.54 apart); two PMOS on one bulk
# overlap by 0.7 (one NWell, ThickGateOx merged); PMOS on different bulks keep NWells 1.8 apart
# (NW.b1); NMOS to NWell 0.6 (ThickGateOx 0.95 apart, TGO.e 0.86; NW.f1)
proc gap {a b} {
    if {$a eq ""} { return 0 }
    if {$a eq "x" || $b eq "x"} { return 2.0 }
    lassign $a ta ba; lassign $b tb bb
    if {$ta eq "n" && $tb eq "n"} { return 0.0 }
    if {$ta eq "p" && $tb eq "p"} { return [expr {$ba eq $bb ? -0.7 : 1.8}] }
    return 0.6
}
# row x y items: items left to right from x, above y with their tops in line; returns its top
proc row {x y items} {
    global cell
    set top $y; set prev ""
    set pins {}
    # tops aligned, so that every terminal is near the channel
    set h 0
    foreach it $items { set h [expr {max($h, [dict get $it b] + [dict get $it t])}] }
    foreach it $items {
        set k [dict get $it kind]
        # {at X} in a row: the next item starts at x = X at least
        if {$k eq "at"} { set x [expr {max($x, [dict get $it x])}]; set prev ""; continue }
        set cur [expr {$k eq "mos" ? [list [dict get $it type] [dict get $it bulk]] : "x"}]
        set gap [gap $prev $cur]
        set x [expr {$x + $gap + [dict get $it l_]}]
        set ya [expr {$y + $h - [dict get $it t]}]
        lappend pins {*}[draw_$k $it $x $ya]
        set x [expr {$x + [dict get $it r]}]
        set top [expr {max($top, $ya + [dict get $it t])}]
        set prev $cur
    }
    dict set cell right [expr {max([dict get $cell right], $x)}]
    dict lappend cell rows [list $pins $top]
    return $top
}
# the channel above the last row: a track for each net of its terminals, stubs up to them
# (Metal3 from devices, Metal5 from blocks' ports)
proc channel {} {
    global cell PITCH
    lassign [lindex [dict get $cell rows] end] pins top
    set y [expr {$top + 0.6}]
    set nets {}
    foreach p $pins { if {[lsearch -exact $nets [lindex $p 0]] < 0} { lappend nets [lindex $p 0] } }
    # the nets of ::fast lowest (short stubs, little coupling), those of ::last highest
    set nets [concat [lmap n $::fast { expr {$n in $nets ? $n : [continue]} }] \
        [lmap n $nets { expr {$n in $::fast || $n in $::last ? [continue] : $n} }] \
        [lmap n $::last { expr {$n in $nets ? $n : [continue]} }]]
    foreach n $nets {
        set xs {}
        foreach p $pins {
            lassign $p pn px py lay
            if {$pn ne $n} continue
            if {$lay eq "5"} {
                vw m5 $px [expr {$py - 0.15}] [expr {$y + 0.15}]
                via 4 $px $y h v
                obstacle [expr {$px - 0.1}] [expr {$px + 0.1}] [expr {$py - 0.15}] [expr {$y + 0.15}]
            } else {
                vw m3 $px [expr {$py - 0.15}] [expr {$y + 0.15}]
                via 3 $px $y v h
            }
            lappend xs $px
        }
        set tr [dict get $cell tracks]
        dict lappend tr $n [list $y $xs]
        dict set cell tracks $tr
        set y [expr {$y + $PITCH}]
        # one empty track between nets that swing against each other (::apart, or of opposite
        # ::polarity), whose coupling would count twice (Miller)
        set k [lsearch -exact $nets $n]
        set nx [lindex $nets [expr {$k + 1}]]
        if {$nx ne "" && ([list $n $nx] in $::apart || [list $nx $n] in $::apart ||
                ([dict exists $::polarity $n] && [dict exists $::polarity $nx] &&
                 [dict get $::polarity $n] != [dict get $::polarity $nx]))} {
            set y [expr {$y + $PITCH}]
        }
    }
    # the next row 2 um above the last one at least (NWells of different nets, NW.b1)
    return [expr {max($y + 0.6, $top + 2.0)}]
}
proc newcell {name} {
    global cell
    cellname create $name
    load $name
    set cell [dict create name $name rows {} tracks {} right 0 m5 {}]
}
# Metal5 in use (spines, block ports, MIM plates): x1 x2 y1 y2 and the room that a new spine's
# centre keeps from it (0.4: M5.b 0.21 with margin; 0.75 from a plate, M5.f 0.6)
proc obstacle {x1 x2 y1 y2 {room 0.4}} {
    global cell
    dict lappend cell m5 [list $x1 $x2 $y1 $y2 $room]
}
proc m5free {x y1 y2} {
    global cell
    foreach o [dict get $cell m5] {
        lassign $o ox1 ox2 oy1 oy2 room
        if {$y2 + 0.4 > $oy1 && $y1 - 0.4 < $oy2 && $x > $ox1 - $room && $x < $ox2 + $room} { return 0 }
    }
    return 1
}
# a Metal5 spine for each net on several tracks and for each port, as near the middle of the
# net's terminals as Metal5 is free; ports rise to the top edge at ytop. Draws the tracks, and
# records the block's size, ports and Metal5 for `block`.
proc finish {ytop ports {labels 0}} {
    global cell blocks
    set tracks [dict get $cell tracks]
    set out {}
    set xmax [dict get $cell right]
    foreach n [dict keys $tracks] {
        set tl [dict get $tracks $n]
        set isport [expr {[lsearch -exact $ports $n] >= 0}]
        if {[llength $tl] > 1 || $isport} {
            set xs {}; set ys {}
            foreach t $tl { lappend ys [lindex $t 0]; lappend xs {*}[lindex $t 1] }
            set xs [lsort -real $xs]
            set want [expr {round([lindex $xs [expr {[llength $xs] / 2}]] * 20) / 20.0}]
            set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
            set y2 [expr {$isport ? $ytop : [tcl::mathfunc::max {*}$ys] + 0.15}]
            for {set k 0} {$k < 2000} {incr k} {
                set x [expr {$want + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * 0.25}]
                if {$x > 0.5 && [m5free $x $y1 $y2]} break
            }
            vw m5 $x $y1 $y2
            obstacle [expr {$x - 0.1}] [expr {$x + 0.1}] $y1 $y2
            set xmax [expr {max($xmax, $x + 0.5)}]
            set new {}
            foreach t $tl {
                lassign $t ty txs
                via 4 $x $ty h v
                lappend new [list $ty [concat $txs $x]]
            }
            set tl $new
            if {$isport} {
                lappend out $n $x
                if {$labels} {
                    box values [s [expr {$x - 0.1}]] [s [expr {$ytop - 0.4}]] [s [expr {$x + 0.1}]] [s $ytop]
                    label $n FreeSans 0.3 0 0 0 c metal5
                }
            }
        }
        foreach t $tl {
            lassign $t ty txs
            set x1 [tcl::mathfunc::min {*}$txs]; set x2 [tcl::mathfunc::max {*}$txs]
            hw m4 $ty [expr {$x1 - 0.15}] [expr {max($x2 + 0.15, $x1 + 0.6)}]   ;# M4.d
        }
    }
    set missing {}
    foreach p $ports { if {[lsearch -exact $out $p] < 0} { lappend missing $p } }
    if {$missing ne ""} { error "[dict get $cell name]: ports with no terminal: $missing" }
    dict set blocks [dict get $cell name] [list $xmax $ytop $out [dict get $cell m5]]
    return $out
}

# --- the netlist: devices of subcircuit NAME in FILE, as {inst nets model params}
proc readckt {file name} {
    set f [open $file]; set text [read $f]; close $f
    set in 0; set devs {}
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line \$] 0]]
        if {[regexp -nocase "^\\.subckt\\s+$name\\s" $line]} { set in 1; continue }
        if {!$in} continue
        if {[regexp -nocase {^\.ends} $line]} break
        if {![regexp -nocase {^x} $line]} continue
        set toks [regexp -all -inline {\S+} $line]
        set params {}; set nets {}
        foreach t [lrange $toks 1 end] {
            if {[regexp {^(\w+)=(.*)$} $t -> k v]} { dict set params $k $v } else { lappend nets $t }
        }
        lappend devs [list [lindex $toks 0] [lrange $nets 0 end-1] [lindex $nets end] $params]
    }
    return $devs
}
proc ckt_ports {file name} {
    set f [open $file]; set text [read $f]; close $f
    regexp -nocase -line "^\\.subckt\\s+$name\\s+(.*)$" $text -> ports
    return [regexp -all -inline {\S+} $ports]
}
proc um {v} { return [expr {[magic::spice2float $v] * 1e6}] }
# the item of netlist device d (mos: drain, gate, source, bulk; strips D S D S ..)
proc item {d} {
    lassign $d inst nets model params
    switch -glob $model {
        sg13_hv_?mos {
            lassign $nets dn gn sn bn
            set ng [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
            set strips {}
            for {set j 0} {$j <= $ng} {incr j} { lappend strips [expr {$j % 2 ? $sn : $dn}] }
            return [mos [string index $model 8] [s [expr {[um [dict get $params w]] / $ng}]] \
                [um [dict get $params l]] $ng $strips [lrepeat $ng $gn] $bn]
        }
        cap_cmim {
            set w [um [dict get $params w]]; set l [um [dict get $params l]]
            return [cap $w $l {*}$nets [expr {int(ceil($w * $l / 5625.0))}]]
        }
        rppd     { return [res [um [dict get $params w]] [um [dict get $params l]] {*}[lrange $nets 0 1]] }
        default  {
            # a subcircuit drawn as a block (::laycell: subcircuit -> {cell file})
            if {![info exists ::laycell($model)]} { error "$inst: no layout for $model" }
            lassign $::laycell($model) cellname file
            set map {}
            foreach port [ckt_ports $file $model] net $nets { dict set map $port $net }
            return [block $cellname $map]
        }
    }
}
# items of the named instances, in order; "rest" lists what the rows have not named yet
proc items {devs names} {
    global used
    set out {}
    foreach n $names {
        set i [lsearch -exact -index 0 $devs $n]
        if {$i < 0} { error "no device $n" }
        lappend out [item [lindex $devs $i]]
        lappend used $n
    }
    return $out
}
proc rest {devs type} {
    global used
    set names {}
    foreach d $devs {
        lassign $d inst nets model
        if {[lsearch -exact $used $inst] >= 0} continue
        if {$type eq "p" && $model ne "sg13_hv_pmos"} continue
        if {$type eq "n" && $model ne "sg13_hv_nmos"} continue
        lappend names $inst
    }
    return $names
}

# a matched pair as one generator device of fingers named by pattern (A, B, d for a dummy):
# the fingers of A and B share the source strips; dummies have all terminals on the source net
proc pair {type fw l pattern a b src bulk} {
    # a, b: {drain gate}
    set strips [list $src]; set gates {}
    foreach f $pattern {
        set last [lindex $strips end]
        if {$f eq "d"} { lappend strips $src; lappend gates $src; continue }
        lassign [expr {$f eq "A" ? $a : $b}] dn gn
        lappend strips [expr {$last eq $src ? $dn : $src}]
        lappend gates $gn
        if {$last ne $src && $last ne $dn} { error "pair: finger $f after a strip of $last" }
    }
    return [mos $type $fw $l [llength $pattern] $strips $gates $bulk]
}

# a one-rectangle GDS library (1 nm units) for a layer that Magic cannot paint
proc gds_rect_cell {file cell layer dtype x1 y1 x2 y2} {
    set str [expr {[string length $cell] % 2 ? "$cell\0" : $cell}]
    set d12 [binary format S12 {126 1 1 0 0 0 126 1 1 0 0 0}]
    set out ""
    foreach {t dt data} [list 0 2 [binary format S 600] 1 2 $d12 2 6 $str \
        3 5 [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A51] 5 2 $d12 6 6 $str \
        8 0 "" 13 2 [binary format S $layer] 14 2 [binary format S $dtype] \
        16 3 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]] \
        17 0 "" 7 0 "" 4 0 ""] {
        append out [binary format Scc [expr {4 + [string length $data]}] $t $dt] $data
    }
    set f [open $file wb]; puts -nonewline $f $out; close $f
}

# a block of the devices of subcircuit SUBCKT in FILE, drawn as cell NAME, row by row from the
# bottom. A row lists instance names, {rest n} or {rest p} (the NMOS or PMOS not placed yet, in
# the file's order), or {pair A B split PATTERN}: the MOS A and B of one type and size cut into fingers
# of w/split and laid out as PATTERN (see pair); {at X} starts the next item at x = X at least. A channel
# follows each row.
# Every device of the subcircuit must be in a row.
proc block_cell {name file subckt rows {labels 0}} {
    global used
    set used {}
    set devs [readckt $file $subckt]
    foreach r $rows { foreach e $r { if {[lindex $e 0] eq "pair"} { lappend used {*}[lrange $e 1 2] } } }
    newcell $name
    set y 0
    foreach r $rows {
        set its {}
        set r [lmap e $r { expr {[lindex $e 0] eq "rest" ? [rest $devs [lindex $e 1]] : [list $e]} }]
        foreach e [concat {*}$r] {
            if {[lindex $e 0] eq "at"} { lappend its [dict create kind at x [lindex $e 1] l_ 0 r 0 b 0 t 0]; continue }
            if {[lindex $e 0] ne "pair"} { lappend its {*}[items $devs [list $e]]; continue }
            lassign $e - na nb split pattern
            foreach v {a b} n [list $na $nb] {
                set i [lsearch -exact -index 0 $devs $n]
                if {$i < 0} { error "no device $n" }
                set d [lindex $devs $i]
                lappend used $n
                set dev($v) [lindex $d 1]; set mod($v) [lindex $d 2]; set par($v) [lindex $d 3]
            }
            lassign $dev(a) da ga src bulk
            lassign $dev(b) db gb sb bb
            # one generator device: both halves of one type and size, on one source and bulk
            if {$mod(a) ne $mod(b) || $src ne $sb || $bulk ne $bb ||
                [um [dict get $par(a) w]] != [um [dict get $par(b) w]] ||
                [um [dict get $par(a) l]] != [um [dict get $par(b) l]]} {
                error "pair $na $nb: not one type and size on one source and bulk"
            }
            set fw [s [expr {[um [dict get $par(a) w]] / $split}]]
            lappend its [pair [string index $mod(a) 8] $fw [um [dict get $par(a) l]] $pattern \
                [list $da $ga] [list $db $gb] $src $bulk]
        }
        if {$its eq ""} continue
        row 0 $y $its
        set y [channel]
    }
    set left {}
    foreach d $devs { if {[lsearch -exact $used [lindex $d 0]] < 0} { lappend left [lindex $d 0] } }
    if {$left ne ""} { error "$name: devices in no row: $left" }
    # a port that no device of the subcircuit touches has no terminal to draw: it gets no pin,
    # and says so (any other port with no terminal stops the drawing in finish)
    set nets {}
    foreach d $devs { lappend nets {*}[lindex $d 1] }
    set ports {}
    foreach p [ckt_ports $file $subckt] {
        if {$p in $nets} { lappend ports $p } else { puts "$name: port $p is on no device of $subckt: no pin" }
    }
    return [finish $y $ports $labels]
}
