cap_open: one capacitive conversion through the counter, nothing on CS
* benches/cap_case.inc with no sensor: CS carries only the pad's 5 pF and the core's own node.
.param tstop=125u tmax=20n
.include $ROOT/benches/cap_case.inc
* after the fixture, whose csens (10 pF) it replaces (the last .param of a name holds)
.param csens=0
.end
