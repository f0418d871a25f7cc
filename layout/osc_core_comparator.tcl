# osc_core_comparator.tcl: the comparator's layout cell for layout/osc_core.tcl, sourced by it.
#
# comparator_cell NAME FILE: draws the subcircuit `comparator` of FILE (its ports, devices and
# sizes as that file has them) as cell NAME. The input pair (A: the PMOS whose gate is INP, B:
# the one on INN) is cut into 4 fingers a side, common-centroid and cross-coupled in two rows,
#     d A A B B d
#     d B B A A d
# each row one generator device in its own NWell, dummies (d) at both ends with every terminal on
# the pair's source. ROWS places the other devices (block_cell's rows, from the bottom, with PAIR
# for the pair's two rows alone, or PAIR1 and PAIR2 for its first and second row among other
# devices of those rows); with none given, the PMOS go below the pair and the NMOS above it in
# the file's order, so that any comparator is drawn from its netlist as it stands. Both
# comparators are this one cell, placed side by side in one orientation: their pairs match each
# other too.

proc comparator_cell {name file {rows {}} {labels 0}} {
    foreach port {INP INN} {
        foreach d [readckt $file comparator] {
            lassign $d inst nets model
            if {$model eq "sg13_hv_pmos" && [lindex $nets 1] eq $port} { set pair($port) $inst }
        }
    }
    set a $pair(INP); set b $pair(INN)
    if {$rows eq ""} { set rows {{{rest p}} PAIR {{rest n}}} }
    # names that the netlist no longer has are left out, and devices that no row names go in
    # two more rows on top (NMOS, PMOS), so that a changed netlist is still drawn whole
    set names [lmap d [readckt $file comparator] { lindex $d 0 }]
    set out {}
    foreach r $rows {
        if {$r ne "PAIR"} {
            lappend out [lmap e $r {
                switch -- $e {
                    PAIR1   { list pair $a $b 4 {d A A B B d} }
                    PAIR2   { list pair $a $b 4 {d B B A A d} }
                    default { expr {[lindex $e 0] eq "rest" || $e in $names ? $e : [continue]} }
                }
            }]
            continue
        }
        lappend out [list [list pair $a $b 4 {d A A B B d}]] [list [list pair $a $b 4 {d B B A A d}]]
    }
    lappend out {{rest n}} {{rest p}}
    return [block_cell $name $file comparator $out $labels]
}
