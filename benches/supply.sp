supply: period at 100 kOhm over a 2.7 to 3.6 V supply
* The whole channel as transistors (fixture.inc), IN2 (100 kOhm) selected from DC, at the corner's
* process and temperature. For each supply the channel starts from a settled state (the operating
* point with the ramp just above VL, the summing node and DUMP at VCM and the latch reset) and the
* mean of two whole periods after the first rising edge of OSC_D is taken. measure.py spread prints
* dt_pct: the largest period less the smallest, in % of the period at 3.3 V.
.param s1=1 s0=0
.include $ROOT/benches/settled.inc
* DUMP held at VCM as well, as the dump follower holds it once settled: without it the operating
* point failed at some supplies and corners (Newton steps past the follower's rppd vmax, then NaN)
.ic v(xch.xcore.dump)=1.05
.save v(osc_d) v(half)
.control
shell rm -f periods.txt
foreach v 2.7 3.3 3.6
  alterparam vdd = $v
  reset
  * 3.2 periods of alpha R = 50 us at 100 kOhm: the partial period and two whole ones
  tran 0.4u 160u 0 0.4u
.include $ROOT/benches/two_periods.inc
  echo "v$v $&per" >> periods.txt
  if $v = 3.3
    echo "ref $&per" >> periods.txt
  end
end
.endc
.end
