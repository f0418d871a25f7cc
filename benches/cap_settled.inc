* cap_settled.inc: the whole channel in the capacitive mode, as transistors (fixture.inc, with
* drive.inc's supplies, EN and SEL from DC, MODE high from a 1.2 V logic output through 1 kOhm),
* started from a settled state: the operating point with the sensor node CS, SUM and RAMP held
* just above VL and the latch reset (.ic), so the V2I on RREF, the mirror and the bias are
* settled and the node rises towards VH. The deck sets .param s1 s0 first and the sensor with
* alterparam csens.
.include $ROOT/benches/drive.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/cir/channel.sp
VMODES mode_s 0 {vddd}
RMODES mode_s mode 1k
.ic v(cs)=0.9 v(xch.xcore.sum)=0.9 v(xch.xcore.ramp)=0.9 v(xch.xcore.q)=0
