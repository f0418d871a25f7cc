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
* ENH high from the start (VDD level through 1 kOhm)
VENS enh_s 0 {vdd}
* the sensor current of 10 kOhm at VREF = 0.2 V
IIN drain 0 20u
.include $ROOT/benches/core_fixture.inc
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
