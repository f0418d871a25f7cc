# osc_core_comparator.tcl: the comparator's layout cell for layout/osc_core.tcl, sourced by it.
#
# comparator_cell NAME FILE: draws the subcircuit `comparator` of FILE (its ports, devices and
# sizes as that file has them) as cell NAME. The input pair (A: the MOS whose gate is INP, B:
# the one on INN) is cut into 4 fingers a side, common-centroid and cross-coupled in two rows,
#     d A A B B d
#     d B B A A d
# each row one generator device in its own well, dummies (d) at both ends with every terminal on
# the pair's source. A second pair on ports SP and SN (A: the one whose gate is SP, which acts
# as INP does, OUT being high while INP - INN > SN - SP; B: SN), where the netlist has one, is
# drawn the same way. ROWS places the other devices (block_cell's rows, from the bottom, with
# PAIR for the input pair's two rows alone, PAIR1 and PAIR2 for its first and second row among
# other devices of those rows, and SPAIR, SPAIR1, SPAIR2 the same for the second pair); with none
# given, the PMOS go below the pairs and the NMOS above them in the file's order, so that any
# comparator is drawn from its netlist as it stands. Both comparators are this one cell, placed
# side by side in one orientation: their pairs match each other too.

proc comparator_cell {name file {rows {}} {labels 0}} {
    set devs [readckt $file comparator]
    # the pairs: the MOS whose gates are these ports (one each)
    foreach port {INP INN SP SN} {
        foreach d $devs {
            lassign $d inst nets model
            if {[string match sg13_hv_?mos $model] && [lindex $nets 1] eq $port} {
                if {[info exists pair($port)]} { error "comparator: two devices with their gate on $port" }
                set pair($port) $inst
            }
        }
    }
    foreach port {INP INN} {
        if {![info exists pair($port)]} { error "comparator: no device with its gate on $port" }
    }
    set tok(PAIR1) [list pair $pair(INP) $pair(INN) 4 {d A A B B d}]
    set tok(PAIR2) [list pair $pair(INP) $pair(INN) 4 {d B B A A d}]
    set sense [expr {[info exists pair(SP)] && [info exists pair(SN)]}]
    if {[info exists pair(SP)] != [info exists pair(SN)]} { error "comparator: SP and SN not a pair" }
    if {$sense} {
        set tok(SPAIR1) [list pair $pair(SP) $pair(SN) 4 {d A A B B d}]
        set tok(SPAIR2) [list pair $pair(SP) $pair(SN) 4 {d B B A A d}]
    }
    if {$rows eq ""} { set rows [concat {{{rest p}} PAIR} [expr {$sense ? "SPAIR" : ""}] {{{rest n}}}] }
    # each pair drawn as a pair: ROWS must place both
    foreach {p need} [list PAIR 1 SPAIR $sense] {
        set named [expr {$p in $rows}]
        foreach r $rows { if {"${p}1" in $r && "${p}2" in $r} { error "comparator: ${p}1 and ${p}2 in one row" } }
        foreach r $rows { if {"${p}1" in $r} { foreach r2 $rows { if {"${p}2" in $r2} { set named 1 } } } }
        if {$need && !$named} { error "comparator: ROWS place no $p (its two rows, or ${p}1 and ${p}2)" }
    }
    # names that the netlist no longer has, or that name a pair's device, are left out, and
    # devices that no row names go in two more rows on top (NMOS, PMOS), so that a changed
    # netlist is still drawn whole
    set names [lmap d $devs { lindex $d 0 }]
    foreach port [array names pair] {
        set names [lmap n $names { expr {$n eq $pair($port) ? [continue] : $n} }]
    }
    set out {}
    foreach r $rows {
        if {$r in {PAIR SPAIR}} {
            if {$r eq "SPAIR" && !$sense} continue
            lappend out [list $tok(${r}1)] [list $tok(${r}2)]
            continue
        }
        lappend out [lmap e $r {
            if {[info exists tok($e)]} { set tok($e)
            } elseif {[lindex $e 0] in {rest at} || $e in $names} { set e
            } else continue
        }]
    }
    lappend out {{rest n}} {{rest p}}
    return [block_cell $name $file comparator $out $labels]
}
