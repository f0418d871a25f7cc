trim: relative error at 10 kOhm and 100 kOhm after a two-point trim at 1 kOhm and 1 MOhm
* The whole channel as transistors (fixture.inc: mux, V2I, mirror, core, bias, level shifters,
* the four sensors with 20 pF at their pads, references through their source impedances). For
* each sensor the channel is selected from DC (drive.inc) and started from a settled state: the
* operating point with the ramp held just above VL, the summing node at VCM and the latch reset
* (.ic), so the V2I, mirror and bias are settled and the ramp rises towards VH. The first rising
* edge of OSC_D ends a partial period; the next two rising edges end two whole periods, whose mean
* is T(R).
* measure.py trim fits T = a R + b through 1 k and 1 M and prints the errors at 10 k and 100 k.
.param s1=0 s0=0
.include $ROOT/benches/settled.inc
.save v(osc_d) v(half)
.control
* trtol = 1 (ngspice's default is 7) at 1 MOhm only: smaller steps through each comparator trip;
* without it the 1 MOhm run stops with 'timestep too small' at node vdd at ss_cold (extracted core).
* At the other resistances the default gives the same periods within 0.01 % (tt) in 57 % of the
* time. Set after the reset, which clears it.
shell rm -f periods.txt
* sensor on each input: IN0 1 k, IN1 10 k, IN2 100 k, IN3 1 M
let k = 0
foreach r 1e3 1e4 1e5 1e6
  let s1v = floor(k / 2)
  let s0v = k - 2 * s1v
  alterparam s1 = $&s1v
  alterparam s0 = $&s0v
  reset
  if $r = 1e6
    option trtol=1
  end
  * 3.2 periods of alpha R = 0.5 ns/Ohm: the partial period and two whole ones, with room for a
  * period 25 % long (Cint +10 % at the slow corner), and 1.5 us for the loop's delays (a few
  * hundred ns a period, which matter at 1 kOhm)
  let tstop = 3.2 * 0.5e-9 * $r + 1.5e-6
  let tmax = tstop / 400
  tran $&tmax $&tstop 0 $&tmax
.include $ROOT/benches/two_periods.inc
  echo "t$r $&per" >> periods.txt
  let k = k + 1
end
.endc
.end
