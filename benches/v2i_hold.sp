v2i_hold: the V2I holds the pass gate at VSS with EN low and lets go of it once the bias is up
* Design review R15: the bias detector never rose, so the gate was held at VSS at every corner.
* The V2I with its neighbours as in the channel: the mux (channel 1 selected, 10 kOhm with 20 pF
* on its pad, the other pads with their sensors), the bias block (its other outputs loaded by
* diode-connected PMOS as their consumers are), the mirror as the DRAIN load (its outputs into
* VCM through 1 kOhm, as the core's summing node and dump hold them), EN through lshift_up.
* VREF comes through 10 kOhm. A transient: the supply is up from the start, EN rises at 5 us.
* Prints gate_off_mv (pass gate, EN low) and bd_off_v (bias detector, bias down) at 4.5 us;
* pad_err_mv = |V(pad) - VREF|, bd_on_v and i_sensor_ua averaged over 90..100 us.
VDDS vdd_s 0 {vdd}
RVDD vdd_s vdd 0.5
VDDDS vddd_s 0 {vddd}
RVDDD vddd_s vddd 0.5
* EN from a 1.2 V logic output: about 1 kOhm, 2 ns edges
VENS en_s 0 PWL(0 0 5u 0 5.002u {vddd})
REN en_s en 1k
XLEN en enh vddd vdd 0 lshift_up
* channel 1 selected: S1H low, S0H high, from VDD-level logic through 1 kOhm
VS0S s0_s 0 {vdd}
RS0H s0_s s0h 1k
VS1S s1_s 0 0
RS1H s1_s s1h 1k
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
XMUX in0 in1 in2 in3 force sense s1h s0h enh vdd 0 mux4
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
.save v(in1) v(vref) v(xv2i.gate) v(xv2i.xota.bd)
.control
tran 20n 100u
meas tran gate_off avg v(xv2i.gate) from=4u to=4.5u
meas tran bd_off avg v(xv2i.xota.bd) from=4u to=4.5u
meas tran bd_on avg v(xv2i.xota.bd) from=90u to=100u
meas tran pad_avg avg v(in1) from=90u to=100u
meas tran vref_avg avg v(vref) from=90u to=100u
let gate_off_mv = 1000 * abs(gate_off)
let bd_off_v = bd_off
let bd_on_v = bd_on
let pad_err_mv = 1000 * abs(pad_avg - vref_avg)
let i_sensor_ua = 1e6 * pad_avg / 10k
print gate_off_mv bd_off_v bd_on_v pad_err_mv i_sensor_ua
wrdata hold.txt v(in1) v(xv2i.gate)
.endc
.end
