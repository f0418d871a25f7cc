core: the oscillator core's period at 10 kOhm, from a settled state
* osc_core with the mirror and the bias block; the bench draws the sensor current of a 10 kOhm
* sensor, VREF/R = 20 uA, from the mirror's input, so the mirror sources and sinks 2 uA. VH and VL
* through 10 kOhm each, VCM through 1 kOhm with 1 nF, ENH high (VDD level through 1 kOhm), OSC
* drives lshift_dn on VDDD. The run starts settled: .ic puts the ramp just above VL with Cint's
* summing node at VCM and the latch reset (Q low, the ramp rising).
* Figures (t_k: OSC's k-th rising edge, the ramp reaching VH):
*   period_us       (t_6 - t_2) / 4, four whole periods after the first
*   period_err_pct  period against alpha R = 0.5 ns/Ohm x 10 kOhm = 5 us, in % (row: -3..+3 % at tt)
*   idd_ua          mean VDD current over the same periods (core, mirror and bias), for information
VDDS vdd_s 0 {vdd}
RVDD vdd_s vdd 0.5
* the supply pad's and the on-chip decoupling's capacitance (estimate): without it the 0.5 Ohm
* node vdd alone stops ss_cold's 1 MOhm run with 'timestep too small' at a comparator trip
CVDD vdd 0 100p
VDDDS vddd_s 0 {vddd}
RVDDD vddd_s vddd 0.5
VENS enh_s 0 {vdd}
REN enh_s enh 1k
* the sensor current of 10 kOhm at VREF = 0.2 V
IIN drain 0 20u
VVHS vh_s 0 1.3
RVH vh_s vh 10k
VVLS vl_s 0 0.8
RVL vl_s vl 10k
VVCMS vcm_s 0 1.05
RVCM vcm_s vcm 1k
CVCM vcm 0 1n
XMIR drain isrc isnk vdd 0 mirror
XBIAS enh ibv ibi ibh ibl ibd vdd 0 bias
XDUT isrc isnk vcm vh vl osc ibi ibh ibl ibd enh vdd 0 osc_core
XLD osc osc_d vddd vdd 0 lshift_dn
* the V2I's bias output, unused here: its consumer's diode (a 10u/2u PMOS) as load
XMPV ibv ibv vdd vdd sg13_hv_pmos w=10u l=2u
COSCD osc_d 0 20f
VHALF half 0 {vdd/2}
.ic v(xdut.ramp)=0.85 v(xdut.sum)=1.05 v(xdut.q)=0
.save v(osc) i(vdds) v(half)
.control
tran 10n 33u
let th = v(half)[length(v(half)) - 1]
meas tran t2 when v(osc)=$&th rise=2
meas tran t6 when v(osc)=$&th rise=6
meas tran iavg avg i(vdds) from=$&t2 to=$&t6
let period_us = (t6 - t2) / 4 * 1e6
let period_err_pct = 100 * (period_us / 5 - 1)
let idd_ua = -1e6 * iavg
print period_us period_err_pct idd_ua
.endc
.end
