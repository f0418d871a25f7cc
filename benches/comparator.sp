comparator: trip delay against ramp slope, hysteresis, current and power-down of the core's two comparators
* Both comparators as in osc_core, each on its own output of the bias block (IBH, IBL; the block's
* other outputs feed their consumers' diodes, 10u/2u PMOS): the upper one with INN at VH and a
* rising ramp on INP, the lower one with INN at VL and a falling ramp, as the ramp meets each in the
* core; SP on VCM and SN on SUM, both 1.05 V, as they rest in the core. Every net of the two
* comparators carries the drawn core's wiring (build/wiring/comparator.inc, from the extracted core
* by layout/wiring.py, `make wiring`). Each printed figure is described where the deck prints it.
.param sl=2e6 ld=0.1 v0h=1.2 v0l=0.9 toff=1 nsh=0 nsl=1
* supplies: the main one for the loads and the other consumers' diodes; the bias block and each
* comparator on their own source, so that their currents can be read
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VDDH vddh 0 {vdd}
VDDL vddl 0 {vdd}
* ENH at VDD level through 1 kOhm, to the bias block and both comparators; it falls at toff
* (5 ns edge) in the power-down run only
VENS enh_s 0 PWL(0 {vdd} {toff} {vdd} {toff + 5n} 0)
REN enh_s enh 1k
XBIAS enh ibv ibi ibh ibl ibd vddb 0 bias
XMPV ibv ibv vdd vdd sg13_hv_pmos w=10u l=2u
XMPI ibi ibi vdd vdd sg13_hv_pmos w=10u l=2u
XMPD ibd ibd vdd vdd sg13_hv_pmos w=10u l=2u
* thresholds through 10 kOhm; VCM through 1 kOhm with 1 nF; SUM, the integrator's summing node,
* through 1 kOhm
VVHS vh_s 0 1.3
RVH vh_s vh 10k
VVLS vl_s 0 0.8
RVL vl_s vl 10k
VVCMS vcm_s 0 1.05
RVCM vcm_s vcm 1k
CVCM vcm 0 1n
VSUMS sum_s 0 1.05
RSUM sum_s sum 1k
* ramps through 1 kOhm (the integrator's output): 2 ld at slope sl, from v0h up and from v0l down
VRH rh_s 0 PWL(0 {v0h} {2*ld/sl} {v0h + 2*ld})
RRH rh_s inh 1k
VRL rl_s 0 PWL(0 {v0l} {2*ld/sl} {v0l - 2*ld})
RRL rl_s inl 1k
XCH inh vh vcm sum outh ibh enh vddh 0 comparator
XCL inl vl vcm sum outl ibl enh vddl 0 comparator
.include $ROOT/build/wiring/comparator.inc
* loads: SETB's inverter, the latch's RSTB input, and their wires
XLHN setb outh 0 0 sg13_hv_nmos w=1u l=0.5u
XLHP setb outh vdd vdd sg13_hv_pmos w=2.5u l=0.5u
CWH outh 0 6f
CSB setb 0 5f
XLLN rx outl 0 0 sg13_hv_nmos w=1.5u l=0.5u
XLLP rx outl vdd vdd sg13_hv_pmos w=1u l=0.5u
CWL outl 0 6f
CRX rx 0 5f
VHALF half 0 {vdd/2}
* the operating point of each run starts from the hysteresis state of its start (nsh, nsl: 0 for
* OUT low, 1 for OUT high); every sweep and transient starts outside the hysteresis, where that
* state is the only one
.nodeset v(xch.y)={nsh*vdd} v(xch.z)={(1-nsh)*vdd} v(outh)={nsh*vdd}
.nodeset v(xcl.y)={nsl*vdd} v(xcl.z)={(1-nsl)*vdd} v(outl)={nsl*vdd}
.save v(inh) v(inl) v(outh) v(outl) v(half) i(vddh) i(vddl) i(vddb)
* up to 1000 Newton iterations a DC sweep point (ngspice's default 50) carry the sweeps through the
* comparator's snap, where with 50 ngspice found those points only by its transient fallback
.options itl2=1000
.control
echo "comparator: operating point"
op
let th = v(half)
set thv = $&th
* --- static trip points: DC sweeps of each ramp source in 100 uV steps over +-80 mV, up and down
* (each branch holds its state), then in 1 uV steps from 2 mV before the trip found to 0.2 mV past
* it; each sweep from a fresh operating point (reset) in the state of its start
echo "comparator: upper trip, rising"
reset
dc vrh 1.22 1.38 100u
meas dc trh_r when v(outh)=$thv rise=1
let ic = -i(vddh) - i(vddb) / 5
let im = vecmax(ic)
set i1 = $&im
let lo = trh_r - 2m
let hi = trh_r + 0.2m
reset
dc vrh $&lo $&hi 1u
meas dc trh_r when v(outh)=$thv rise=1
set trhr = $&trh_r
let ic = -i(vddh) - i(vddb) / 5
let im = vecmax(ic)
set i5 = $&im
echo "comparator: upper trip, falling"
alterparam nsh = 1
reset
dc vrh 1.38 1.22 -100u
meas dc trh_f when v(outh)=$thv fall=1
let ic = -i(vddh) - i(vddb) / 5
let im = vecmax(ic)
set i2 = $&im
let lo = trh_f - 0.2m
let hi = trh_f + 2m
reset
dc vrh $&hi $&lo -1u
meas dc trh_f when v(outh)=$thv fall=1
set trhf = $&trh_f
let ic = -i(vddh) - i(vddb) / 5
let im = vecmax(ic)
set i6 = $&im
alterparam nsh = 0
echo "comparator: lower trip, rising"
alterparam nsl = 0
reset
dc vrl 0.72 0.88 100u
meas dc trl_r when v(outl)=$thv rise=1
let ic = -i(vddl) - i(vddb) / 5
let im = vecmax(ic)
set i3 = $&im
let lo = trl_r - 2m
let hi = trl_r + 0.2m
reset
dc vrl $&lo $&hi 1u
meas dc trl_r when v(outl)=$thv rise=1
set trlr = $&trl_r
let ic = -i(vddl) - i(vddb) / 5
let im = vecmax(ic)
set i7 = $&im
echo "comparator: lower trip, falling"
alterparam nsl = 1
reset
dc vrl 0.88 0.72 -100u
meas dc trl_f when v(outl)=$thv fall=1
let ic = -i(vddl) - i(vddb) / 5
let im = vecmax(ic)
set i4 = $&im
let lo = trl_f - 0.2m
let hi = trl_f + 2m
reset
dc vrl $&hi $&lo -1u
meas dc trl_f when v(outl)=$thv fall=1
set trlf = $&trl_f
let ic = -i(vddl) - i(vddb) / 5
let im = vecmax(ic)
set i8 = $&im
* --- power-down: from the operating point with ENH high, ENH falls at 1 us (5 ns edge); each
* current is averaged over 25..30 us, from a transient (a failed operating point with ENH low
* would silently become a transient one)
echo "comparator: power-down"
alterparam toff = 1u
reset
tran 10n 30u
meas tran ioffh avg i(vddh) from=25u to=30u
meas tran ioffl avg i(vddl) from=25u to=30u
meas tran ioffb avg i(vddb) from=25u to=30u
meas tran vouth_off find v(outh) at=30u
meas tran voutl_off find v(outl) at=30u
set ioh = $&ioffh
set iol = $&ioffl
set iob = $&ioffb
set voh = $&vouth_off
set vol = $&voutl_off
alterparam toff = 1
* --- trip delays td(s): from INP passing its static trip point to OUT passing VDD/2, for ramps
* of s = 2, 0.2, 0.02 and 0.002 V/us that start 100, 100, 20 and 10 mV before the trip point, the
* time step 1/10000 of the ramp's run (OUT's edge placed within 0.01 to 1 ns; at 0.002 V/us a
* 1 uV error in the trip point is 0.5 ns)
echo "comparator: trip delay at 2 V/us"
let v0h = $trhr - 0.1
let v0l = $trlf + 0.1
alterparam v0h = $&v0h
alterparam v0l = $&v0l
alterparam sl = 2e6
alterparam ld = 0.1
reset
* 150 ns: the ramp's 100 ns and 50 ns more for OUT's edge
tran 1e-11 1.5e-07 0 1e-11
meas tran tih when v(inh)=$trhr rise=1
meas tran toh when v(outh)=$thv rise=1
meas tran til when v(inl)=$trlf fall=1
meas tran tol when v(outl)=$thv fall=1
let tdh = (toh - tih) * 1e9
let tdl = (tol - til) * 1e9
set td_h_2 = $&tdh
set td_l_2 = $&tdl
echo "comparator: trip delay at 0.2 V/us"
let v0h = $trhr - 0.1
let v0l = $trlf + 0.1
alterparam v0h = $&v0h
alterparam v0l = $&v0l
alterparam sl = 2e5
alterparam ld = 0.1
reset
tran 1e-10 1e-06 0 1e-10
meas tran tih when v(inh)=$trhr rise=1
meas tran toh when v(outh)=$thv rise=1
meas tran til when v(inl)=$trlf fall=1
meas tran tol when v(outl)=$thv fall=1
let tdh = (toh - tih) * 1e9
let tdl = (tol - til) * 1e9
set td_h_02 = $&tdh
set td_l_02 = $&tdl
echo "comparator: trip delay at 0.02 V/us"
let v0h = $trhr - 0.02
let v0l = $trlf + 0.02
alterparam v0h = $&v0h
alterparam v0l = $&v0l
alterparam sl = 2e4
alterparam ld = 0.02
reset
tran 2e-10 2e-06 0 2e-10
meas tran tih when v(inh)=$trhr rise=1
meas tran toh when v(outh)=$thv rise=1
meas tran til when v(inl)=$trlf fall=1
meas tran tol when v(outl)=$thv fall=1
let tdh = (toh - tih) * 1e9
let tdl = (tol - til) * 1e9
set td_h_002 = $&tdh
set td_l_002 = $&tdl
echo "comparator: trip delay at 0.002 V/us"
let v0h = $trhr - 0.01
let v0l = $trlf + 0.01
alterparam v0h = $&v0h
alterparam v0l = $&v0l
alterparam sl = 2e3
alterparam ld = 0.01
reset
tran 1e-09 1e-05 0 1e-09
meas tran tih when v(inh)=$trhr rise=1
meas tran toh when v(outh)=$thv rise=1
meas tran til when v(inl)=$trlf fall=1
meas tran tol when v(outl)=$thv fall=1
let tdh = (toh - tih) * 1e9
let tdl = (tol - til) * 1e9
set td_h_0002 = $&tdh
set td_l_0002 = $&tdl
* --- figures
* td_h_2 td_h_02 td_h_002 td_h_0002: the upper comparator's td at 2 / 0.2 / 0.02 / 0.002 V/us, ns
* td_l_*: the same for the lower comparator (td at 0.002 V/us is printed, not judged: at 2 uV/ns
* it rests on the DC trip and the transient agreeing within a few uV)
let td_h_2 = $td_h_2
let td_h_02 = $td_h_02
let td_h_002 = $td_h_002
let td_h_0002 = $td_h_0002
let td_l_2 = $td_l_2
let td_l_02 = $td_l_02
let td_l_002 = $td_l_002
let td_l_0002 = $td_l_0002
* dtd4_ns: 4 x [td(0.2) - td(2)], the larger magnitude of the two comparators' (row: <= 10 ns)
let dh = abs(4 * (td_h_02 - td_h_2))
let dl = abs(4 * (td_l_02 - td_l_2))
let dtd4_ns = dh
if dl > dh
  let dtd4_ns = dl
end
* hyst_mv: the upper comparator's static trip rising less falling (row: <= 1.5 mV); hyst_l_mv the
* lower one's, for information
let hyst_mv = 1e3 * ($trhr - $trhf)
let hyst_l_mv = 1e3 * ($trlr - $trlf)
* idd_ua: the largest VDD current of one comparator, with a fifth of the bias block's own (its
* share), over every DC sweep across its trip point (row: <= 100 uA)
compose iall values $i1 $i2 $i3 $i4 $i5 $i6 $i7 $i8
let idd_ua = 1e6 * vecmax(iall)
* ioff_na: one comparator's VDD current with ENH low and the bias block off, the larger of the two
* (row: <= 1000 nA); ioff_h_na, ioff_l_na each comparator's, ioff_bias_na the bias block's own,
* out_off_h_v, out_off_l_v each OUT with ENH low (held at VSS), for information
let ioff_h_na = -1e9 * $ioh
let ioff_l_na = -1e9 * $iol
let ioff_na = ioff_h_na
if ioff_l_na > ioff_na
  let ioff_na = ioff_l_na
end
let ioff_bias_na = -1e9 * $iob
let out_off_h_v = $voh
let out_off_l_v = $vol
print td_h_2 td_h_02 td_h_002 td_h_0002
print td_l_2 td_l_02 td_l_002 td_l_0002
print dtd4_ns hyst_mv hyst_l_mv idd_ua ioff_na ioff_h_na ioff_l_na ioff_bias_na out_off_h_v out_off_l_v
.endc
.end
