leakage: off-channel and pad leakage into the selected input of the mux, as transistors
* mux4 with channel 1 selected (S1H low, S0H high, ENH high). FORCE and SENSE are held at VREF
* (0.2 V) by bench sources in place of the V2I; the selected pad IN1 has no sensor, only its
* 20 pF, so every current the two sources give is leakage that the mirror would count beside the
* sensor current: through the off force and sense switches into the other pads (each at about
* 0 V through its sensor) and through the selected pad's clamps and junctions.
* i_na = current out of the FORCE and SENSE sources, in nA, from the operating point (positive:
* out of the sources, the sign in which it adds to the sensor current). Also printed: the
* selected pad's clamp part (NMOS clamp current out of the pad less the PMOS clamp current into
* it) and the off-switch part (current through the eight off switches, towards the other pads and
* the reference resistor RREF).
.include $ROOT/benches/mux_leak_fixture.inc
.save i(vf) i(vs) v(in1) @n.xdut.xc1.xcn.nsg13_hv_nmos[ids] @n.xdut.xc1.xcp.nsg13_hv_pmos[ids]
+ @n.xdut.xc0.xmf.nsg13_hv_nmos[ids] @n.xdut.xc2.xmf.nsg13_hv_nmos[ids]
+ @n.xdut.xc3.xmf.nsg13_hv_nmos[ids] @n.xdut.xc0.xms.nsg13_hv_nmos[ids]
+ @n.xdut.xc2.xms.nsg13_hv_nmos[ids] @n.xdut.xc3.xms.nsg13_hv_nmos[ids]
+ @n.xdut.xcr.xmf.nsg13_hv_nmos[ids] @n.xdut.xcr.xms.nsg13_hv_nmos[ids]
.control
op
let i_na = -1e9 * (i(vf) + i(vs))
let clamp_na = 1e9 * (@n.xdut.xc1.xcn.nsg13_hv_nmos[ids] - @n.xdut.xc1.xcp.nsg13_hv_pmos[ids])
let offsw_na = 1e9 * (@n.xdut.xc0.xmf.nsg13_hv_nmos[ids] + @n.xdut.xc2.xmf.nsg13_hv_nmos[ids] + @n.xdut.xc3.xmf.nsg13_hv_nmos[ids] + @n.xdut.xc0.xms.nsg13_hv_nmos[ids] + @n.xdut.xc2.xms.nsg13_hv_nmos[ids] + @n.xdut.xc3.xms.nsg13_hv_nmos[ids] + @n.xdut.xcr.xmf.nsg13_hv_nmos[ids] + @n.xdut.xcr.xms.nsg13_hv_nmos[ids])
let vpad_mv = 1000 * v(in1)
print i_na clamp_na offsw_na vpad_mv
.endc
.end
