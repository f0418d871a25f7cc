comparator: trip delay against ramp slope, and hysteresis, of the core's two comparators
* Both comparators as in osc_core, each on its own output of the bias block (IBH, IBL; the
* block's other outputs feed their consumers' diodes, 10u/2u PMOS): the upper one with INN at VH
* (1.3 V through 10 kOhm) and a rising ramp on INP, the lower one with INN at VL (0.8 V through
* 10 kOhm) and a falling ramp on INP, as the ramp meets each in the core. The ramps come from PWL
* sources through 1 kOhm (the integrator's output), and each delay is taken at the INP pin, so
* the source's own lag is not counted. Loads as in the core: the upper OUT drives the 1u/2.5u
* inverter that makes SETB, the lower OUT the latch's RSTB input (1.5u/1u), each with 6 fF of wire.
* Static trip points: DC sweeps of INP in 20 uV steps over +-80 mV, up and down (each branch
* holds its state).
* td(s): from INP passing its static trip point to OUT passing VDD/2, for ramps of
* s = 2, 0.2, 0.02 and 0.002 V/us that start 100, 100, 20 and 10 mV before the trip point (far
* more than the time constants of the comparator's linear stages), with the time step held to
* 1/10000 of the run so that OUT's edge is placed within 0.01 to 1 ns.
* Figures:
*   td_h_2 td_h_02 td_h_002 td_h_0002  upper comparator td at 2 / 0.2 / 0.02 / 0.002 V/us, in ns
*   td_l_2 td_l_02 td_l_002 td_l_0002  the same for the lower comparator
*   dtd4_ns   4 x [td(0.2) - td(2)], the larger magnitude of the two (row: <= 10 ns)
*   hyst_mv   upper comparator: static trip rising less static trip falling (row: <= 1.5 mV)
*   hyst_l_mv the same for the lower comparator, for information
.param sl=2e6 ld=0.1 v0h=1.2 v0l=0.9
VDD vdd 0 {vdd}
VENS enh_s 0 {vdd}
REN enh_s enh 1k
XBIAS enh ibv ibi ibh ibl ibd vdd 0 bias
XMPV ibv ibv vdd vdd sg13_hv_pmos w=10u l=2u
XMPI ibi ibi vdd vdd sg13_hv_pmos w=10u l=2u
XMPD ibd ibd vdd vdd sg13_hv_pmos w=10u l=2u
* thresholds
VVHS vh_s 0 1.3
RVH vh_s vh 10k
VVLS vl_s 0 0.8
RVL vl_s vl 10k
* ramps: 2 ld at slope sl, from v0h up and from v0l down
VRH rh_s 0 PWL(0 {v0h} {2*ld/sl} {v0h + 2*ld})
RRH rh_s inh 1k
VRL rl_s 0 PWL(0 {v0l} {2*ld/sl} {v0l - 2*ld})
RRL rl_s inl 1k
XCH inh vh outh ibh vdd 0 comparator
XCL inl vl outl ibl vdd 0 comparator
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
.save v(inh) v(inl) v(outh) v(outl) v(half)
.control
* --- static trip points: a DC sweep of each ramp source, both ways
op
let th = v(half)
set thv = $&th
dc vrh 1.22 1.38 20u
meas dc trh_r when v(outh)=$thv rise=1
set trhr = $&trh_r
dc vrh 1.38 1.22 -20u
meas dc trh_f when v(outh)=$thv fall=1
set trhf = $&trh_f
dc vrl 0.72 0.88 20u
meas dc trl_r when v(outl)=$thv rise=1
set trlr = $&trl_r
dc vrl 0.88 0.72 -20u
meas dc trl_f when v(outl)=$thv fall=1
set trlf = $&trl_f
* --- trip delays
* 2 V/us from 100 mV before the trip point
let v0h = $trhr - 0.1
let v0l = $trlf + 0.1
alterparam v0h = $&v0h
alterparam v0l = $&v0l
alterparam sl = 2e6
alterparam ld = 0.1
reset
tran 1e-11 1e-07 0 1e-11
meas tran tih when v(inh)=$trhr rise=1
meas tran toh when v(outh)=$thv rise=1
meas tran til when v(inl)=$trlf fall=1
meas tran tol when v(outl)=$thv fall=1
let tdh = (toh - tih) * 1e9
let tdl = (tol - til) * 1e9
set td_h_2 = $&tdh
set td_l_2 = $&tdl
* 0.2 V/us from 100 mV before the trip point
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
* 0.02 V/us from 20 mV before the trip point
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
* 0.002 V/us from 10 mV before the trip point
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
let td_h_2 = $td_h_2
let td_h_02 = $td_h_02
let td_h_002 = $td_h_002
let td_h_0002 = $td_h_0002
let td_l_2 = $td_l_2
let td_l_02 = $td_l_02
let td_l_002 = $td_l_002
let td_l_0002 = $td_l_0002
let dh = abs(4 * (td_h_02 - td_h_2))
let dl = abs(4 * (td_l_02 - td_l_2))
let dtd4_ns = dh
if dl > dh
  let dtd4_ns = dl
end
let hyst_mv = 1e3 * ($trhr - $trhf)
let hyst_l_mv = 1e3 * ($trlr - $trlf)
print td_h_2 td_h_02 td_h_002 td_h_0002
print td_l_2 td_l_02 td_l_002 td_l_0002
print dtd4_ns hyst_mv hyst_l_mv
.endc
.end
