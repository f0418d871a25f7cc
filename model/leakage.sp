leakage: the leakages that the model refers to the selected input, as transistors
* 1. The mux, as the leakage bench runs it: channel 1 selected (S1H low, S0H high, ENH high),
*    FORCE and SENSE held at VREF (0.2 V) by sources in place of the V2I, the selected pad IN1
*    with only its 20 pF, the other pads with their sensors. i_mux: the current out of the two
*    sources, through the pad's clamps and the off switches (positive: it adds to the sensor
*    current).
* 2. The steering switches' junctions on the mirror's outputs: the mirror (extracted in the
*    sign-off) with no sensor current, its outputs tied to the ISRC and ISNK pins of a
*    latch_steer (its schematic) that is enabled and holds a state (SETB and RSTB high); the two
*    nodes, SUM and DUMP at VCM (1.05 V), the nodes through 0 V ammeters. i_src0: the current
*    that node ISRC delivers (positive: it adds to the source's output); i_snk0: the current
*    that node ISNK draws (positive: it adds to the sink's). The bench takes from these the
*    mirror's own outputs at zero current (model/mirror.sp, isrc0 and isnk0, the same mirror
*    with its outputs held alone): what is left is the switches' junctions. Each node carries
*    the simulator's rshunt once in both runs, so it drops out.
* All from the operating point, in A.
* --- 1. the mux, as the leakage bench holds it (with VDD and ENH)
.include $ROOT/benches/mux_leak_fixture.inc
* --- 2. the mirror's outputs with the steering switches on them
XMIR drain srcn snkn vdd 0 mirror
XLS vdd vdd enh q qb srcn snkn vcmx vcmx vdd 0 latch_steer
VCMS vcmx 0 1.05
VJS vcmx srcn 0
VJK vcmx snkn 0
CQ q 0 5f
CQB qb 0 5f
.control
op
let i_mux = -(i(vf) + i(vs))
let i_src0 = -i(vjs)
let i_snk0 = i(vjk)
print i_mux i_src0 i_snk0
.endc
.end
