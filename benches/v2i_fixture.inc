* v2i_fixture.inc: the V2I with its neighbours as in the channel, for the V2I benches: the mux
* (channel 1 selected, 10 kOhm with 20 pF at its pad, the other pads with their sensors), the bias
* block with its other consumers' diodes, the mirror as the DRAIN load (outputs into VCM through
* 1 kOhm each), EN through lshift_up, VREF through 10 kOhm. The deck defines the EN source VENS
* (VDDD level, node en_s), then includes this file.
VDDS vdd_s 0 {vdd}
RVDD vdd_s vdd 0.5
VDDDS vddd_s 0 {vddd}
RVDDD vddd_s vddd 0.5
* EN from a 1.2 V logic output: about 1 kOhm, 2 ns edges
REN en_s en 1k
XLEN en enh vddd vdd 0 lshift_up
* channel 1 selected: S1H low, S0H high, from VDD-level logic through 1 kOhm
VS0S s0_s 0 {vdd}
RS0H s0_s s0h 1k
VS1S s1_s 0 0
RS1H s1_s s1h 1k
* the reference RREF not selected: REFH low from VDD-level logic through 1 kOhm
RREFH refh 0 1k
* VREF through 10 kOhm, VCM through 1 kOhm with 1 nF
VREFS vref_s 0 0.2
RVREF vref_s vref 10k
VVCMS vcm_s 0 1.05
RVCM vcm_s vcm 1k
CVCM vcm 0 1n
* sensors: R from pad to VSS with 20 pF at the pad
RS0 in0 0 1k
CS0 in0 0 20p
RS1 in1 0 10k
CS1 in1 0 20p
RS2 in2 0 100k
CS2 in2 0 20p
RS3 in3 0 1meg
CS3 in3 0 20p
XMUX in0 in1 in2 in3 force sense s1h s0h enh refh vdd 0 mux4
XV2I vref sense force drain ibv enh vdd 0 v2i
XMIR drain isrc isnk vdd 0 mirror
RSRC isrc vcm 1k
RSNK isnk vcm 1k
XBIAS enh ibv ibi ibh ibl ibd vdd 0 bias
* the bias block's other consumers: diode-connected PMOS as at their inputs
XLI ibi ibi vdd vdd sg13_hv_pmos w=20u l=2u ng=2
XLH ibh ibh vdd vdd sg13_hv_pmos w=20u l=2u ng=2
XLL ibl ibl vdd vdd sg13_hv_pmos w=20u l=2u ng=2
XLD ibd ibd vdd vdd sg13_hv_pmos w=20u l=2u ng=2
* wire estimates between the blocks, as in the channel
Cw_force force 0 25f
Cw_sense sense 0 25f
Cw_drain drain 0 12f
