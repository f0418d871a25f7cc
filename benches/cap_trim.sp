cap_trim: capacitive mode, error at 10 pF and 100 pF after a two-point trim at 1 pF and 1 nF
* The whole channel as transistors in the capacitive mode (cap_settled.inc: fixture.inc with MODE
* high, so the mux selects RREF and the core charges the sensor node CS directly), the sensor
* Cs from CS to VSS with 5 pF at the pad. For each Cs the channel starts from a settled state:
* the operating point with CS, SUM and RAMP held 50 mV below VH and the latch reset (.ic), the
* node rising to VH. The first rising edge of OSC_D ends that short partial period; the next ends
* one whole period, T(Cs) (one_period.inc). The trim fits T = a Cs + b through 1 pF
* and 1 nF; prints err_10p_pct and err_100p_pct, (T - b) / a / Cs - 1 in %, and err_max_pct,
* the larger of their magnitudes; and missing_periods, the number of sensors at which no whole
* period was timed (the mode must oscillate from 1 pF to 1 nF), with no trim figure then.
.param s1=0 s0=0
.include $ROOT/benches/cap_settled.inc
.save v(osc_d) v(half)
.control
let cv = vector(4)
let pv = vector(4)
let k = 0
foreach c 1e-12 1e-11 1e-10 1e-9
  echo "cap_trim: Cs = $c F"
  alterparam csens = $c
  reset
  * 1.2 periods of 0.5 us/pF x (Cs + 9 pF) with room for a period 25 % long, and 1 us for the
  * delays
  let tstop = 1.25 * 1.2 * 0.5e-6 * ($c * 1e12 + 9) + 1e-6
  let tmax = tstop / 200
  tran $&tmax $&tstop 0 $&tmax
.include $ROOT/benches/one_period.inc
  let cv[k] = $c
  let pv[k] = per
  print per
  let k = k + 1
end
let missing_periods = 0
let k = 0
while k < 4
  if pv[k] <= 0
    let missing_periods = missing_periods + 1
  end
  let k = k + 1
end
print missing_periods
if missing_periods > 0
  echo "cap_trim: no whole period at some sensor; no trim figure"
else
  let a = (pv[3] - pv[0]) / (cv[3] - cv[0])
  let b = pv[0] - a * cv[0]
  let err_10p_pct = 100 * ((pv[1] - b) / a / cv[1] - 1)
  let err_100p_pct = 100 * ((pv[2] - b) / a / cv[2] - 1)
  let err_max_pct = abs(err_10p_pct)
  if abs(err_100p_pct) > err_max_pct
    let err_max_pct = abs(err_100p_pct)
  end
  let alpha_us_per_pf = a * 1e-6
  let cp_pf = b / a * 1e12
  print alpha_us_per_pf cp_pf err_10p_pct err_100p_pct err_max_pct
end
.endc
.end
