tempco: untrimmed period at 100 kOhm from -40 to 85 C
* The whole channel as transistors (fixture.inc), IN2 (100 kOhm) selected from DC, at the
* corner's process and supply. For each temperature the channel starts from a settled state (the
* operating point with the ramp just above VL, the summing node at VCM and the latch reset) and
* the mean of two whole periods after the first rising edge of OSC_D is taken. measure.py spread
* prints dt_pct: the largest period less the smallest, in % of the period at 27 C.
.param s1=1 s0=0
.include $ROOT/benches/settled.inc
.save v(osc_d) v(half)
.control
* ngspice's default trtol (7): with the extracted core the three corners run through and give
* the drifts that trtol = 1 gave (0.119 / 0.008 / 0.404 %), with fewer steps at each trip
shell rm -f periods.txt
foreach t -40 27 85
  reset
  option temp = $t
  * 3.2 periods of alpha R = 50 us at 100 kOhm: the partial period and two whole ones
  tran 0.4u 160u 0 0.4u
.include $ROOT/benches/two_periods.inc
  echo "t$t $&per" >> periods.txt
  if $t = 27
    echo "ref $&per" >> periods.txt
  end
end
.endc
.end
