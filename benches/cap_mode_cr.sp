cap_mode_cr: the first period that the counter would count after a change from C to R mode
* The whole channel as transistors (drive.inc's supplies, EN and SEL from DC, fixture.inc), IN1
* (10 kOhm) selected and MODE high from DC: the capacitive mode on a 1 nF sensor, started from
* the operating point with CS, SUM and RAMP just above VL and the latch reset (the sensor
* rising). At 10 us MODE falls (VDDD level through 1 kOhm, 5 ns edge): the mux selects IN1, the
* integrator turns on, the force and sense switches open, and the core returns to the resistive
* mode through its start state. The counter waits 50 us after the change (its bench gate code;
* 0.5 ms in use, which leaves more time), arms on the next rising edge of OSC_D and counts from
* the one after: the first counted period runs from the second to the third rising edge after
* 60 us; the settled one from the fourth to the fifth. About 5.2 us a period at tt: 86 us; the
* run is 100 us long, room for periods 25 % long. Prints first_us, settled_us and err_pct.
.param s1=0 s0=1
.include $ROOT/benches/drive.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/cir/channel.sp
* after the fixture: the 1 nF sensor in place of its 10 pF (the last .param of a name holds)
.param csens=1n
.ic v(cs)=0.9 v(xch.xcore.ramp)=0.9 v(xch.xcore.sum)=0.9 v(xch.xcore.q)=0
VMODES mode_s 0 PWL(0 {vddd} 10u {vddd} 10.005u 0)
RMODES mode_s mode 1k
.save v(osc_d) v(half)
.control
echo "cap_mode_cr: C mode at 1 nF, MODE falls at 10 us"
tran 0.1u 100u 0 0.1u
let th = v(half)[0]
echo "cap_mode_cr: the periods after the wait"
meas tran e2 when v(osc_d)=$&th rise=2 td=60u
meas tran e3 when v(osc_d)=$&th rise=3 td=60u
meas tran e4 when v(osc_d)=$&th rise=4 td=60u
meas tran e5 when v(osc_d)=$&th rise=5 td=60u
let first_us = (e3 - e2) * 1e6
let settled_us = (e5 - e4) * 1e6
let err_pct = 100 * (first_us / settled_us - 1)
print first_us settled_us err_pct
.endc
.end
