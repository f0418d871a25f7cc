leakage: off-channel and pad leakage into the selected input of the mux, as transistors
* mux4 with channel 1 selected (S1H low, S0H high, ENH high). FORCE and SENSE are held at VREF
* (0.2 V) by bench sources in place of the V2I; the selected pad IN1 has no sensor, only its
* 20 pF, so every current the two sources give is leakage that the mirror would count beside the
* sensor current: through the off force and sense switches into the other pads (each at about
* 0 V through its sensor) and through the selected pad's clamps and junctions.
* i_na = current out of the FORCE and SENSE sources, in nA, from the operating point (positive:
* out of the sources, the sign in which it adds to the sensor current). Also printed: the
* selected pad's clamp part (NMOS clamp current out of the pad less the PMOS clamp current into
* it) and the off-switch part (current through the six off switches, towards the other pads).
VDD vdd 0 {vdd}
* control levels at VDD level: channel 1 (S1H low, S0H high), enabled
VEN enh 0 {vdd}
VS1 s1h 0 0
VS0 s0h 0 {vdd}
* the V2I's stand-ins: FORCE and SENSE at 0.2 V
VF force 0 0.2
VS sense 0 0.2
XDUT in0 in1 in2 in3 force sense s1h s0h enh vdd 0 mux4
* selected pad: no sensor, the pad's 20 pF only
C1 in1 0 20p
* the other pads with their sensors
R0 in0 0 1k
C0 in0 0 20p
R2 in2 0 100k
C2 in2 0 20p
R3 in3 0 1Meg
C3 in3 0 20p
.save i(vf) i(vs) v(in1) @n.xdut.xc1.xcn.nsg13_hv_nmos[ids] @n.xdut.xc1.xcp.nsg13_hv_pmos[ids]
+ @n.xdut.xc0.xmf.nsg13_hv_nmos[ids] @n.xdut.xc2.xmf.nsg13_hv_nmos[ids]
+ @n.xdut.xc3.xmf.nsg13_hv_nmos[ids] @n.xdut.xc0.xms.nsg13_hv_nmos[ids]
+ @n.xdut.xc2.xms.nsg13_hv_nmos[ids] @n.xdut.xc3.xms.nsg13_hv_nmos[ids]
.control
op
let i_na = -1e9 * (i(vf) + i(vs))
let clamp_na = 1e9 * (@n.xdut.xc1.xcn.nsg13_hv_nmos[ids] - @n.xdut.xc1.xcp.nsg13_hv_pmos[ids])
let offsw_na = 1e9 * (@n.xdut.xc0.xmf.nsg13_hv_nmos[ids] + @n.xdut.xc2.xmf.nsg13_hv_nmos[ids] + @n.xdut.xc3.xmf.nsg13_hv_nmos[ids] + @n.xdut.xc0.xms.nsg13_hv_nmos[ids] + @n.xdut.xc2.xms.nsg13_hv_nmos[ids] + @n.xdut.xc3.xms.nsg13_hv_nmos[ids])
let vpad_mv = 1000 * v(in1)
print i_na clamp_na offsw_na vpad_mv
.endc
.end
