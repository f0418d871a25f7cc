integ_loop: loop gain of the integrator OTA in its Cint feedback, both comparators as load
* integ_ota with Cint (cap_cmim 81.65 x 81.65 um, as in osc_core) from SUM to RAMP, INP at VCM
* (1.05 V through 1 kOhm with 1 nF); RAMP drives both comparators' INP (INN at VH and VL, each
* through 10 kOhm); SUM carries what it carries in osc_core: the two steering switches (one on,
* into the mirror's sink output, about 20 fF with its wire), their half-size dummies, the
* start-up short across Cint (off) and the capacitive mode's switches in R mode. The wiring of
* the integrator, the comparators, SUM and RAMP is the drawn core's (build/wiring/integ_loop.inc).
* The bias block feeds the OTA and both comparators.
* Loop break: Middlebrook's double injection at the OTA's inverting input, between SUM (y, the
* return side) and INN (x, the forward side): a series voltage source (Tv = -v(y)/v(x)) and a
* current into SUM (Ti = i_y/i_x, both currents flowing away from the injection point), then
* T = (Tv Ti - 1)/(Tv + Ti + 2). The DC point is kept: 1 GOhm from RAMP to SUM closes the loop at
* DC (a follower, RAMP at VCM); its corner with Cint is 16 Hz, six decades below the crossover.
* Writes integ.txt (wrdata real(T) imag(T)) for `measure.py pm`; prints for information the
* OTA's own gain with this load, -v(RAMP)/v(INN) of the voltage injection run: ota_gain_db at
* 1 Hz and ota_gbw_mhz where it falls through 1.
* Headroom (design review R20): the same gain at 1 Hz with the ramp held 0.1 V beyond each
* threshold, 0.7 and 1.4 V, by a DC current of -+0.35 nA into SUM through RDC (the ramp's ends
* at 1 kOhm, where it overshoots by slope x delay): ota_gain_lo_db and ota_gain_hi_db, and
* ota_gain_min_db, the least of the three (row: >= 60 dB).
.param av=1 ai=0 ihr=0
VDD vdd 0 {vdd}
VENS enh_s 0 {vdd}
REN enh_s enh 1k
XBIAS enh ibv ibi ibh ibl ibd vdd 0 bias
XMPV ibv ibv vdd vdd sg13_hv_pmos w=10u l=2u
XMPD ibd ibd vdd vdd sg13_hv_pmos w=10u l=2u
VVCMS vcm_s 0 1.05
RVCM vcm_s vcm 1k
CVCM vcm 0 1n
VVHS vh_s 0 1.3
RVH vh_s vh 10k
VVLS vl_s 0 0.8
RVL vl_s vl 10k
* the integrator, its inverting input on INN behind the injection
XINT vcm inn ramp ibi enh vdd 0 integ_ota
XCINT sum ramp cap_cmim w=81.65u l=81.65u
RDC ramp sum 1G
VINJ inn sum DC 0 AC {av}
IINJ 0 sum DC 0 AC {ai}
IHR 0 sum DC {ihr}
* comparators
XCMPH ramp vh vcm sumc ch ibh enh vdd 0 comparator
XCMPL ramp vl vcm sumc cl ibl enh vdd 0 comparator
* SUM's devices in osc_core: SW4 on into the sink's output (its cascode drain and wire, 20 fF),
* SW1 off, the dummies, the Cint short off
XSW4 nk vdd sum 0 sg13_hv_nmos w=4u l=0.5u
CNK nk 0 20f
XSW1 ns 0 sum 0 sg13_hv_nmos w=4u l=0.5u
CNS ns 0 20f
RNS ns vcm 1G
XDM1 sum vdd sum 0 sg13_hv_nmos w=2u l=0.5u
XDM4 sum 0 sum 0 sg13_hv_nmos w=2u l=0.5u
XSCN sum 0 ramp 0 sg13_hv_nmos w=4u l=0.5u
XSCP sum vdd ramp vdd sg13_hv_pmos w=1u l=0.5u
* the capacitive mode's switches, as in osc_core, in R mode (MODEH low): the open force T-switch
* (its middle held at DUMP, here VCM) and sense switch to the CS pad (10 pF sensor, 5 pF pad),
* SUMC switched to SUM for the comparators' second pair, the crossbar straight between the
* mirror's outputs (nsx, nkx: high impedance, 12 fF of wire each) and the steering switches
XMS 0 sum ramp cs sumc vcm vcm nsx nkx ns nk vdd 0 mode_sw
CCS cs 0 15p
CNSX nsx 0 12f
CNKX nkx 0 12f
RNSX nsx vcm 1G
RNKX nkx vcm 1G
* the drawn core's wiring on the integrator's and the comparators' nets, SUM, RAMP, CH and CL
* among them (layout/wiring.py from the extracted core, `make wiring`)
.include $ROOT/build/wiring/integ_loop.inc
.save v(inn) v(sum) v(ramp) i(vinj)
.control
op
print v(ramp) v(sum) v(inn)
* voltage injection
alterparam av = 1
alterparam ai = 0
reset
ac dec 20 1 10G
let tv = -v(sum) / v(inn)
let aol = -v(ramp) / v(inn)
echo voltage injection in plot $curplot
* current injection
alterparam av = 0
alterparam ai = 1
reset
ac dec 20 1 10G
* i(vinj) flows from INN through the source into SUM: i_x = -i(vinj), i_y = 1 + i(vinj)
let ti = (1 + i(vinj)) / (-i(vinj))
let tv = ac1.tv
let t = (tv * ti - 1) / (tv + ti + 2)
wrdata integ.txt real(t) imag(t)
* for information: the OTA's own gain with this load, A = -v(ramp)/v(inn) of the voltage
* injection run: its DC value and its unity-gain frequency (GBW)
let am = mag(ac1.aol)
let ota_gain_db = db(am[0])
let n = length(am)
let k = 0
let f1 = 0
while k < n - 1
  if am[k] >= 1
    if am[k + 1] < 1
      let fr = real(frequency[k + 1]) / real(frequency[k])
      let f1 = real(frequency[k]) * fr ^ (ln(am[k]) / (ln(am[k]) - ln(am[k + 1])))
    end
  end
  let k = k + 1
end
let ota_gbw_mhz = f1 / 1e6
print ota_gain_db ota_gbw_mhz
set g_mid = $&ota_gain_db
* headroom: the ramp at 0.7 V, then at 1.4 V
alterparam av = 1
alterparam ai = 0
alterparam ihr = 3.5e-10
reset
ac dec 1 1 10
let ota_gain_lo_db = db(mag(v(ramp)[0] / v(inn)[0]))
set g_lo = $&ota_gain_lo_db
alterparam ihr = -3.5e-10
reset
ac dec 1 1 10
let ota_gain_hi_db = db(mag(v(ramp)[0] / v(inn)[0]))
let ota_gain_lo_db = $g_lo
let ota_gain_min_db = $g_mid
if ota_gain_lo_db < ota_gain_min_db
  let ota_gain_min_db = ota_gain_lo_db
end
if ota_gain_hi_db < ota_gain_min_db
  let ota_gain_min_db = ota_gain_hi_db
end
print ota_gain_lo_db ota_gain_hi_db ota_gain_min_db
.endc
.end
