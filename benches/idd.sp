idd: VDD current at 100 kOhm, averaged over whole periods of a transient
* The whole channel as transistors (fixture.inc), IN2 (100 kOhm) selected from DC, started from a
* settled state (the operating point with the ramp just above VL, the summing node at VCM and the
* latch reset). The current out of the VDD source is averaged from the first to the third rising
* edge of OSC_D: two whole periods, so each reversal's charge counts once. The sensor current
* itself (VREF/R = 2 uA) is drawn from VDD and counts. idd_ma also prints the VDDD current.
.param s1=1 s0=0
.include $ROOT/benches/settled.inc
.save v(osc_d) v(half) i(vdds) i(vddds)
.control
* 3.2 periods of alpha R = 50 us at 100 kOhm: the partial period and two whole ones
tran 0.4u 160u 0 0.4u
.include $ROOT/benches/two_periods.inc
meas tran ivdd avg i(vdds) from=$&ta to=$&tb
meas tran ivddd avg i(vddds) from=$&ta to=$&tb
let idd_ma = -1000 * ivdd
let iddd_ua = -1e6 * ivddd
print idd_ma iddd_ua
.endc
.end
