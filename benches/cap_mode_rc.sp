cap_mode_rc: the first period that the counter would count after a change from R to C mode
* The whole channel as transistors (settled.inc: drive.inc's supplies, EN and SEL from DC,
* fixture.inc), IN1 (10 kOhm) selected and running from a settled state, a 1 nF sensor on CS
* starting at 0 V (a discharged sensor). At 20 us MODE rises (VDDD level through 1 kOhm, 5 ns
* edge): the mux selects RREF, the integrator turns off, SUM and RAMP join CS, the crossbar turns,
* and the core restarts through its start state. The counter waits 50 us after the change (its
* bench gate code; 0.5 ms in use, which leaves more time), arms on the next rising edge of OSC_D
* and counts from the one after: the first counted period runs from the second to the third
* rising edge after 70 us; the settled one, the next, from the third to the fourth. About 0.5 ms
* a period at tt: the sensor's first rise from 0 V and four periods end within about 2.3 ms; the
* run is 3 ms long, room for periods 25 % long. Prints first_us, settled_us and err_pct.
.param s1=0 s0=1
.include $ROOT/benches/settled.inc
* after the fixture: the 1 nF sensor in place of its 10 pF (the last .param of a name holds)
.param csens=1n
.ic v(cs)=0
VMODES mode_s 0 PWL(0 0 20u 0 20.005u {vddd})
RMODES mode_s mode 1k
.save v(osc_d) v(half)
.control
echo "cap_mode_rc: R mode at 10 kOhm, MODE rises at 20 us"
tran 0.5u 3m 0 0.5u
let th = v(half)[0]
echo "cap_mode_rc: the periods after the wait"
meas tran e2 when v(osc_d)=$&th rise=2 td=70u
meas tran e3 when v(osc_d)=$&th rise=3 td=70u
meas tran e4 when v(osc_d)=$&th rise=4 td=70u
let first_us = (e3 - e2) * 1e6
let settled_us = (e4 - e3) * 1e6
let err_pct = 100 * (first_us / settled_us - 1)
print first_us settled_us err_pct
.endc
.end
