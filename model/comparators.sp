comparators: the core's two comparators' static trip points and input-referred noise, for the model
* Both comparators as in osc_core, each on its own output of the bias block (the block's other
* outputs feed their consumers' diodes, 10u/2u PMOS), with the thresholds through 10 kOhm (VH
* 1.3 V, VL 0.8 V), their loads as in the comparator bench (SETB's inverter after the upper one,
* the latch's RSTB input after the lower one, 6 fF of wire each), SP and SN on VCM (1.05 V through
* 1 kOhm with 1 nF), ENH high. The ramp comes from
* a source through 1 kOhm (the integrator's output), made noiseless here (noisy=0): the
* integrator's own noise is not part of this figure.
* Static trips: a DC sweep in 1 mV steps over +-80 mV, then in 10 uV steps from 2 mV before the
* trip found to 0.2 mV past it (the start is outside the hysteresis, so the sweep begins on the
* right branch); 10 uV is 0.002 % of the swing. The upper comparator's trip with the ramp
* rising (trh_r) and the lower one's with it falling (trl_f) are where the ramp reverses:
* Vshift = (trh_r - VH) - (trl_f - VL), offsets and hysteresis together.
* Noise: each comparator 2 mV on the near side of its trip (below both of the upper one's
* trips, above both of the lower one's: one state, linear stages, no positive feedback), .noise
* at the first stage's output (DA - DB) from 0.01 Hz to 1 GHz, 5 points a decade; with the
* stage's gain at 1 Hz (an AC run at the same point) the model refers it to the input: the
* noise that the decision sees, band-limited by the first stage. Written by wrdata:
* noise_h.txt, noise_l.txt (f and the output noise density in V/rtHz).
* Figures: trh_r trl_f (V), gain_h gain_l (|DA - DB| / ramp at 1 Hz).
* The Sparse 1.3 solver (.options sparse): ngspice's KLU is known to break .noise.
.options sparse
.param vinh=1.2 vinl=0.9
VDD vdd 0 {vdd}
VENS enh_s 0 {vdd}
REN enh_s enh 1k
XBIAS enh ibv ibi ibh ibl ibd vdd 0 bias
XMPV ibv ibv vdd vdd sg13_hv_pmos w=10u l=2u
XMPI ibi ibi vdd vdd sg13_hv_pmos w=10u l=2u
XMPD ibd ibd vdd vdd sg13_hv_pmos w=10u l=2u
VVHS vh_s 0 1.3
RVH vh_s vh 10k
VVLS vl_s 0 0.8
RVL vl_s vl 10k
VVCMS vcm_s 0 1.05
RVCM vcm_s vcm 1k
CVCM vcm 0 1n
VRH rh_s 0 DC {vinh} AC 1
RRH rh_s inh 1k noisy=0
VRL rl_s 0 DC {vinl} AC 1
RRL rl_s inl 1k noisy=0
XCH inh vh vcm vcm outh ibh enh vdd 0 comparator
XCL inl vl vcm vcm outl ibl enh vdd 0 comparator
XLHN setb outh 0 0 sg13_hv_nmos w=1u l=0.5u
XLHP setb outh vdd vdd sg13_hv_pmos w=2.5u l=0.5u
CWH outh 0 6f
CSB setb 0 5f
XLLN rx outl 0 0 sg13_hv_nmos w=1.5u l=0.5u
XLLP rx outl vdd vdd sg13_hv_pmos w=1u l=0.5u
CWL outl 0 6f
CRX rx 0 5f
VHALF half 0 {vdd/2}
* every operating point here has the upper comparator below its trips and the lower one above
* theirs: that state as .nodeset (without it the AC point at ff_hot came only from ngspice's
* transient fallback)
.nodeset v(xch.y)=0 v(xch.z)={vdd} v(outh)=0 v(xcl.y)={vdd} v(xcl.z)=0 v(outl)={vdd}
.control
op
let th = v(half)
set thv = $&th
* --- static trips. At the snap of a sweep the operating point may be found only by ngspice's
* transient fallback (the comparator regenerates there); the bench passes that over between the
* two echo lines, and nowhere else
echo "model: dc sweeps"
dc vrh 1.22 1.38 1m
meas dc trh_c when v(outh)=$thv rise=1
let lo = trh_c - 2m
let hi = trh_c + 0.2m
dc vrh $&lo $&hi 10u
meas dc trh_r when v(outh)=$thv rise=1
print trh_r
set trhr = $&trh_r
dc vrl 0.88 0.72 -1m
meas dc trl_c when v(outl)=$thv fall=1
let lo = trl_c - 0.2m
let hi = trl_c + 2m
dc vrl $&hi $&lo -10u
meas dc trl_f when v(outl)=$thv fall=1
print trl_f
set trlf = $&trl_f
echo "model: dc sweeps done"
* --- noise and first-stage gain, 2 mV on the near side of each trip
let vinh = $trhr - 2m
let vinl = $trlf + 2m
alterparam vinh = $&vinh
alterparam vinl = $&vinl
reset
ac dec 1 1 10
let gh = mag(v(xch.da) - v(xch.db))
let gl = mag(v(xcl.da) - v(xcl.db))
let gain_h = gh[0]
let gain_l = gl[0]
print gain_h gain_l
* each .noise leaves two plots: the spectra, then the integrated noise (current, dropped here)
noise v(xch.da, xch.db) vrh dec 5 0.01 1g
destroy $curplot
wrdata noise_h.txt onoise_spectrum
noise v(xcl.da, xcl.db) vrl dec 5 0.01 1g
destroy $curplot
wrdata noise_l.txt onoise_spectrum
.endc
.end
