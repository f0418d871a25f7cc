channel_10k: the whole channel as transistors at 10 kOhm, the period that the model must meet
* As the trim bench runs each sensor (settled.inc: fixture.inc with drive.inc's supplies, EN and
* SEL from DC; the drawn core and mirror extracted in the sign-off): channel 1 (IN1, 10 kOhm with
* 20 pF at its pad) selected, started from the operating point with the ramp held just above VL,
* SUM at VCM and the latch reset. The first rising edge of OSC_D ends a partial period; the next
* two end two whole periods, whose mean is the period (two_periods.inc).
* Prints period_s.
.param s1=0 s0=1
.include $ROOT/benches/settled.inc
.save v(osc_d) v(half)
.control
* 3.2 periods of alpha R with room for a period 25 % long and 1.5 us for the loop's delays, as
* the trim bench runs 10 kOhm
let tstop = 3.2 * 0.5e-9 * 1e4 + 1.5e-6
let tmax = tstop / 400
tran $&tmax $&tstop 0 $&tmax
.include $ROOT/benches/two_periods.inc
let period_s = per
print period_s
.endc
.end
