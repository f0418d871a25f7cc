* settled.inc: the whole channel as transistors (fixture.inc, with drive.inc's supplies, EN and
* SEL from DC), started from a settled state: the operating point with the ramp just above VL, the
* summing node at VCM and the latch reset (.ic), so the V2I, mirror and bias are settled and the
* ramp rises towards VH. The deck sets .param s1 s0 (the channel) first.
.include $ROOT/benches/drive.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/cir/channel.sp
.ic v(xch.xcore.ramp)=0.9 v(xch.xcore.sum)=1.05 v(xch.xcore.q)=0
