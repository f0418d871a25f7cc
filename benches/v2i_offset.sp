v2i_offset: input offset of the V2I, signed, in mV: one mismatch sample a run
* Offset = V(pad) - VREF in the closed loop at 10 kOhm (channel 1 of the mux, 20 pF at the pad),
* from the operating point: the mux's sense switch and VREF's 10 kOhm carry no current, so this
* is the OTA's input-referred offset plus the loop's finite-gain error (about 0.04 mV at tt,
* from the v2i_loop bench's operating points). The V2I with the mux, the bias block, the mirror
* as the DRAIN load and EN through lshift_up, as in the channel.
VDDS vdd_s 0 {vdd}
RVDD vdd_s vdd 0.5
VDDDS vddd_s 0 {vddd}
RVDDD vddd_s vddd 0.5
VENS en_s 0 {vddd}
REN en_s en 1k
XLEN en enh vddd vdd 0 lshift_up
VS0S s0_s 0 {vdd}
RS0H s0_s s0h 1k
VS1S s1_s 0 0
RS1H s1_s s1h 1k
VREFS vref_s 0 0.2
RVREF vref_s vref 10k
VVCMS vcm_s 0 1.05
RVCM vcm_s vcm 1k
CVCM vcm 0 1n
RS0 in0 0 1k
CS0 in0 0 20p
RS1 in1 0 10k
CS1 in1 0 20p
RS2 in2 0 100k
CS2 in2 0 20p
RS3 in3 0 1meg
CS3 in3 0 20p
XMUX in0 in1 in2 in3 force sense s1h s0h enh vdd 0 mux4
XV2I vref sense force drain ibv enh vdd 0 v2i
XMIR drain isrc isnk vdd 0 mirror
RSRC isrc vcm 1k
RSNK isnk vcm 1k
XBIAS enh ibv ibi ibh ibl ibd vdd 0 bias
XLI ibi ibi vdd vdd sg13_hv_pmos w=20u l=2u ng=2
XLH ibh ibh vdd vdd sg13_hv_pmos w=20u l=2u ng=2
XLL ibl ibl vdd vdd sg13_hv_pmos w=20u l=2u ng=2
XLD ibd ibd vdd vdd sg13_hv_pmos w=20u l=2u ng=2
Cw_force force 0 25f
Cw_sense sense 0 25f
Cw_drain drain 0 12f
.control
op
let vos_mv = 1000 * (v(in1) - v(vref))
* the operating point is a closed, released loop only if the sensor carries its 20 uA
let i_sensor_ua = 1e6 * v(in1) / 10k
print vos_mv i_sensor_ua
.endc
.end
