cap_supply_10p: capacitive mode, period at 10 pF over a 2.7 to 3.6 V supply
* The whole channel as transistors in the capacitive mode (cap_settled.inc: MODE high, RREF
* selected, the sensor node CS charged directly), Cs = 10 pF from CS to VSS with 5 pF at the pad, at
* the corner's process and temperature. For each condition the channel starts from a settled state
* (the operating point with CS, SUM and RAMP 50 mV below VH, DUMP at VCM and the latch reset) and
* the whole period after the first rising edge of OSC_D is taken (one_period.inc). measure.py spread
* prints dt_pct: the largest period less the smallest, in % of the period at 3.3 V.
.param s1=0 s0=0
.include $ROOT/benches/cap_settled.inc
* DUMP held at VCM as well, as the dump follower holds it once settled: without it the operating
* point failed at some supplies and corners (Newton steps past the follower's rppd vmax, then NaN)
.ic v(xch.xcore.dump)=1.05
.save v(osc_d) v(half)
.control
shell rm -f periods.txt
alterparam csens = 10e-12
foreach v 2.7 3.3 3.6
  echo "cap_supply_10p: VDD = $v V"
  alterparam vdd = $v
  reset
  * 1.2 periods of 0.5 us/pF x (10 + 9) pF, with room for a period 25 % long, and 1 us
  let tstop = 1.25 * 1.2 * 0.5e-6 * (10 + 9) + 1e-6
  let tmax = tstop / 200
  tran $&tmax $&tstop 0 $&tmax
.include $ROOT/benches/one_period.inc
  echo "v$v $&per" >> periods.txt
  if $v = 3.3
    echo "ref $&per" >> periods.txt
  end
end
.endc
.end
