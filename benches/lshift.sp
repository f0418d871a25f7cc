lshift: OSC_D high and low times through lshift_dn at 2.2 MHz, and lshift_up's delays
* lshift_dn: OSC comes from an inverter the size of osc_core's output inverter (hv, 4u/10u at
* L = 0.5 um, on VDD), whose input is a 2.2 MHz square wave at VDD level from a 1 kOhm source with
* 2 ns edges, 50 % duty at mid-swing. OSC carries its wire (10 fF); OSC_D is loaded by the
* counter's synchroniser input and its wire (20 fF). Prints t_high_ns and t_low_ns of OSC_D at
* VDDD/2, the smaller of three whole periods each (design review R9: each >= 150 ns), and
* osc_high_ns, OSC's own high time at VDD/2, to show the drive is 50 %.
* lshift_up: A from a 1.2 V logic output (1 kOhm, 2 ns edges); Y loaded by its fan-out in the
* VDD domain (about 100 fF of hv gates and wire). Prints t_up_rise_ns and t_up_fall_ns, A at
* VDDD/2 to Y at VDD/2, for information.
.param per=454.545n tedge=2n
VDDS vdd_s 0 {vdd}
RVDD vdd_s vdd 0.5
VDDDS vddd_s 0 {vddd}
RVDDD vddd_s vddd 0.5
* --- lshift_dn: the core's output inverter as the driver
VOB ob_s 0 PULSE({vdd} 0 100n {tedge} {tedge} {per/2-tedge} {per})
ROB ob_s ob 1k
XMO2N osc ob 0 0 sg13_hv_nmos w=4u l=0.5u
XMO2P osc ob vdd vdd sg13_hv_pmos w=10u l=0.5u
COSC osc 0 10f
XDN osc osc_d vddd vdd 0 lshift_dn
COSCD osc_d 0 20f
* --- lshift_up
VAS a_s 0 PULSE(0 {vddd} 100n {tedge} {tedge} 300n 800n)
RAS a_s a 1k
XUP a y vddd vdd 0 lshift_up
CY y 0 100f
* thresholds as nodes that .control can read
VHALF half 0 {vddd/2}
VHVDD hvdd 0 {vdd/2}
.save v(osc) v(osc_d) v(a) v(y) v(half) v(hvdd)
.control
tran 0.2n 2.2u
let hd = v(half)[0]
let hv = v(hvdd)[0]
* OSC starts low, so the k-th rise of OSC_D comes before its k-th fall
meas tran r2 when v(osc_d)=$&hd rise=2
meas tran f2 when v(osc_d)=$&hd fall=2
meas tran r3 when v(osc_d)=$&hd rise=3
meas tran f3 when v(osc_d)=$&hd fall=3
meas tran r4 when v(osc_d)=$&hd rise=4
meas tran f4 when v(osc_d)=$&hd fall=4
meas tran r5 when v(osc_d)=$&hd rise=5
meas tran or3 when v(osc)=$&hv rise=3
meas tran of3 when v(osc)=$&hv fall=3
let t_high_ns = 1e9 * min(f2 - r2, min(f3 - r3, f4 - r4))
let t_low_ns = 1e9 * min(r3 - f2, min(r4 - f3, r5 - f4))
let osc_high_ns = 1e9 * (of3 - or3)
meas tran t_up_rise trig v(a) val=$&hd rise=1 targ v(y) val=$&hv rise=1
meas tran t_up_fall trig v(a) val=$&hd fall=1 targ v(y) val=$&hv fall=1
let t_up_rise_ns = 1e9 * t_up_rise
let t_up_fall_ns = 1e9 * t_up_fall
print t_high_ns t_low_ns osc_high_ns t_up_rise_ns t_up_fall_ns
.endc
.end
