cosim: the counter in ngspice through d_cosim, reading a known 200 kHz OSC through lshift_dn
* OSC: a 200 kHz square wave (5 us, 50 % duty) at VDD level from an inverter the size of
* osc_core's output inverter, whose input comes from a 1 kOhm source with 2 ns edges; its edges
* come about 12 ns before a CLK edge (CLK rises at 51 ns + k x 100 ns), so that none meets one.
* OSC goes through lshift_dn to OSC_D, the counter's input (benches/counter.inc, with the clock of
* benches/clock_analog.inc: CLK 10 MHz through 1 kOhm with 2 ns edges;
* the counter in Icarus, the bridges). The bench drives en, start, sel_req, mode_req, ref_req and
* gate at VDDD level from logic outputs (1 kOhm, 2 ns): sel_req = 01, mode_req = ref_req = 0 (the
* resistive mode on the selected input), gate = 00 (25 us after a 50 us wait), en high at 0.5 us,
* start high at 1 us and held (one conversion).
* Once done is high the deck reads n_per and n_clk from the counter's output bits (the sum of
* bits times 2^k) and prints n_per, n_clk, period_err_pct = (n_clk x 100 ns / n_per) against
* 5 us in %, and status (0 ok, 1 no_osc, 2 over_range, 3 overflow).
.param tosc=5u tedge=2n
VDDS vdd_s 0 {vdd}
RVDD vdd_s vdd 0.5
VDDDS vddd_s 0 {vddd}
RVDDD vddd_s vddd 0.5
* --- OSC: the core's output inverter as the driver, then lshift_dn
VOB ob_s 0 PULSE({vdd} 0 237n {tedge} {tedge} {tosc/2-tedge} {tosc})
ROB ob_s ob 1k
XMO2N osc ob 0 0 sg13_hv_nmos w=4u l=0.5u
XMO2P osc ob vdd vdd sg13_hv_pmos w=10u l=0.5u
COSC osc 0 10f
XDN osc osc_d vddd vdd 0 lshift_dn
* OSC_D's wire to the counter (the counter's pin is in counter.inc)
COSCD osc_d 0 18f
* --- the counter's inputs from the bench
VENS en_s 0 PWL(0 0 500n 0 502n {vddd})
REN en_s en 1k
VSTS start_s 0 PWL(0 0 1u 0 1.002u {vddd})
RST start_s start 1k
VR1S sel_req1_s 0 0
RR1 sel_req1_s sel_req1 1k
VR0S sel_req0_s 0 {vddd}
RR0 sel_req0_s sel_req0 1k
VMRS mode_req_s 0 0
RMR mode_req_s mode_req 1k
VRRS ref_req_s 0 0
RRR ref_req_s ref_req 1k
VG1S gate1_s 0 0
RG1 gate1_s gate1 1k
VG0S gate0_s 0 0
RG0 gate0_s gate0 1k
.include $ROOT/benches/clock_analog.inc
.include $ROOT/benches/counter.inc
* the counter's held select, mode and reference request drive the channel's inputs: here a pin
* each (2 fF)
CSEL1 sel1 0 2f
CSEL0 sel0 0 2f
CMODE mode 0 2f
CREF ref 0 2f
VHALF half 0 {vddd/2}
.save v(half) v(osc_d)
.control
* 0.5 us to EN, 100 us wait, up to two periods to arm and drop, 25 us gate, the closing period
tran 2n 100u
let hd = v(half)[0]
.include $ROOT/benches/read_counts.inc
* in ns: the CLK period, 100, and the source's period (tosc), 5000
let period_err_pct = 100 * (n_clk * 100 - n_per * 5000) / (n_per * 5000)
print n_per n_clk period_err_pct status
.endc
.end
