v2i_drive: pass-gate slew, shorted-pad current and the boost after a channel change
* The V2I with its neighbours as in the channel: mux, bias block, the mirror as the DRAIN load
* (outputs into VCM through 1 kOhm), EN through lshift_up, VREF through 10 kOhm; 1 k, 10 k,
* 100 k, 1 M with 20 pF on IN0..IN3. The mux's select inputs are VDD-level, driven through
* 1 kOhm with 2 ns edges.
* Run 1, from the operating point at 1 MOhm (IN3, select 11): at 2 us select 00 (IN0, 1 kOhm),
* at 32 us back to 11. Prints i_peak_ma (the largest current in the 1 kOhm sensor after the
* change, design review R17), t_ring_us (from the change until the pass gate stays within 1 %
* of its value at 30..32 us), slew_up_vpus and slew_down_vpus (the gate between 20 % and 80 %
* of its move on the two changes: 200 nA -> 200 uA and back) and slew_min_vpus. Both moves are
* taken between the settled gate voltages at 1 MOhm (g0, 1.5..2 us) and 1 kOhm (g1, 30..32 us):
* after the change back to 1 MOhm the pad can fall only through R C (20 us), the gate runs on
* below its 1 MOhm value and comes back 20..30 us later, so at 58..60 us (g2, printed for
* information) it is not settled and is no end point for the falling move.
* Run 2: IN0's sensor shorted (1 mOhm) and selected at 2 us; prints i_short_ma at 20 us.
.param rs0=1k
VDDS vdd_s 0 {vdd}
RVDD vdd_s vdd 0.5
VDDDS vddd_s 0 {vddd}
RVDDD vddd_s vddd 0.5
VENS en_s 0 {vddd}
REN en_s en 1k
XLEN en enh vddd vdd 0 lshift_up
VS0S s0_s 0 PWL(0 {vdd} 2u {vdd} 2.002u 0 32u 0 32.002u {vdd})
RS0H s0_s s0h 1k
VS1S s1_s 0 PWL(0 {vdd} 2u {vdd} 2.002u 0 32u 0 32.002u {vdd})
RS1H s1_s s1h 1k
* the reference RREF not selected: REFH low from VDD-level logic through 1 kOhm
RREFH refh 0 1k
VREFS vref_s 0 0.2
RVREF vref_s vref 10k
VVCMS vcm_s 0 1.05
RVCM vcm_s vcm 1k
CVCM vcm 0 1n
* IN0's sensor with a 0 V source that reads its current
RS0 in0 s0m {rs0}
VM0 s0m 0 0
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
XLI ibi ibi vdd vdd sg13_hv_pmos w=20u l=2u ng=2
XLH ibh ibh vdd vdd sg13_hv_pmos w=20u l=2u ng=2
XLL ibl ibl vdd vdd sg13_hv_pmos w=20u l=2u ng=2
XLD ibd ibd vdd vdd sg13_hv_pmos w=20u l=2u ng=2
Cw_force force 0 25f
Cw_sense sense 0 25f
Cw_drain drain 0 12f
.save v(xv2i.gate) i(vm0) v(in0) v(in3)
.control
tran 5n 60u
let isen = i(vm0)
meas tran ipk max isen from=2u to=32u
meas tran g0 avg v(xv2i.gate) from=1.5u to=2u
meas tran g1 avg v(xv2i.gate) from=30u to=32u
meas tran g2 avg v(xv2i.gate) from=58u to=60u
let err = abs(v(xv2i.gate) - g1) / abs(g1)
meas tran t_last when err=0.01 cross=last from=2u to=32u
let gu20 = g0 + 0.2 * (g1 - g0)
let gu80 = g0 + 0.8 * (g1 - g0)
meas tran tu20 when v(xv2i.gate)=$&gu20 rise=1 from=2u
meas tran tu80 when v(xv2i.gate)=$&gu80 rise=1 from=2u
let gd20 = g1 - 0.2 * (g1 - g0)
let gd80 = g1 - 0.8 * (g1 - g0)
meas tran td20 when v(xv2i.gate)=$&gd20 fall=1 from=32u
meas tran td80 when v(xv2i.gate)=$&gd80 fall=1 from=32u
let i_peak_ma = 1000 * ipk
let t_ring_us = 1e6 * (t_last - 2u)
let slew_up_vpus = 0.6 * (g1 - g0) / (tu80 - tu20) / 1e6
let slew_down_vpus = 0.6 * (g1 - g0) / (td80 - td20) / 1e6
let slew_min_vpus = min(slew_up_vpus, slew_down_vpus)
print i_peak_ma t_ring_us slew_up_vpus slew_down_vpus slew_min_vpus g0 g1 g2
wrdata drive.txt v(xv2i.gate) isen
alterparam rs0 = 1m
reset
tran 10n 20u
meas tran ish avg i(vm0) from=19u to=20u
let i_short_ma = 1000 * abs(ish)
print i_short_ma
.endc
.end
