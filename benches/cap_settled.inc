* cap_settled.inc: the whole channel in the capacitive mode, as transistors (fixture.inc, with
* drive.inc's supplies, EN and SEL from DC, MODE high from a 1.2 V logic output through 1 kOhm),
* started from a settled state: the operating point with the sensor node CS, SUM and RAMP held
* at 1.25 V, 50 mV below VH, and the latch reset (.ic), so the V2I on RREF, the mirror and the
* bias are settled and the node rises to VH within a small part of a period: the first rising
* edge of OSC_D comes early, and the period after it is a settled one (at 10 pF, tt, schematic
* core: within 0.0001 % of the next, and within 0.002 % of the period from a start at 0.9 V). The deck sets .param s1 s0 first and the sensor with
* alterparam csens.
.include $ROOT/benches/drive.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/cir/channel.sp
* MODE high from a 1.2 V logic output through 1 kOhm (over the fixture's 1 MOhm pull-down)
VMODES mode_s 0 {vddd}
RMODES mode_s mode 1k
.ic v(cs)=1.25 v(xch.xcore.sum)=1.25 v(xch.xcore.ramp)=1.25 v(xch.xcore.q)=0
