core_start: the oscillator core's first periods after EN, at 10 kOhm and at 1 MOhm
* osc_core with the mirror and the bias block. The sensor current I = VREF/R is drawn from the
* mirror's input by the bench (20 uA at 10 kOhm, 200 nA at 1 MOhm) and flows while ENH is still
* low, so the mirror outputs carry I/10 into the core's start state (the harder case: in the
* channel the V2I holds its pass gate off until EN). The supply is up first: the run starts from
* the operating point with VDD on (0.5 Ohm of wiring) and ENH low, the rest state after any time
* with EN low, where leakage has set every undriven node; ENH (VDD level, 5 ns edge through
* 1 kOhm, as from lshift_up) rises 1 us later. VH and VL through 10 kOhm each, VCM through 1 kOhm
* with 1 nF; OSC drives lshift_dn.
* Figures (t_k: OSC's k-th rising edge after ENH rises, the ramp reaching VH):
*   ramp_max_v       highest RAMP from ENH's rise to t_4 (the end of the third whole period),
*                    the worse of the 10 k and the 1 M runs (row: <= 1.6 V, the ramp's range)
*   first_err_pct    |(t_2 - t_1) / ((t_6 - t_4) / 2) - 1| in %, 10 kOhm (row: <= 10 %)
*   idd_peak_ma      peak VDD current from ENH's rise to t_4, the worse of the two runs
*   t_first_edge_us  t_1 - t(ENH) at 1 MOhm (the counter's watchdog is 2 ms)
*   t_gap_max_us     the longest time without a rising OSC edge from ENH to t_3, at 1 MOhm
*   first_err_1m_pct |(t_2 - t_1) / (t_3 - t_2) - 1| in % at 1 MOhm, for information
* At ss_cold the 1 MOhm operating point comes from ngspice's transient op (gmin and source stepping
* fail there); it is the start state below, RAMP = SUM near VSS (the sink on SUM) and RUN low.
.param r=10k
VENS enh_s 0 PWL(0 0 1u 0 1.005u {vdd})
* the sensor current
IIN drain 0 {0.2/r}
.include $ROOT/benches/core_fixture.inc
.save v(osc) v(xdut.ramp) i(vdds) v(half)
.control
* --- 10 kOhm: ENH at 1 us, periods of 5 us; t_6 near 35 us
alterparam r = 10k
reset
tran 10n 42u
let th = v(half)[length(v(half)) - 1]
meas tran t1 when v(osc)=$&th rise=1 td=1u
meas tran t2 when v(osc)=$&th rise=2 td=1u
meas tran t4 when v(osc)=$&th rise=4 td=1u
meas tran t6 when v(osc)=$&th rise=6 td=1u
meas tran rmax10 max v(xdut.ramp) from=1u to=$&t4
meas tran imin10 min i(vdds) from=1u to=$&t4
let tset = (t6 - t4) / 2
let first_err_pct = 100 * abs((t2 - t1) / tset - 1)
let t_first_edge_10k_us = (t1 - 1u) * 1e6
let period_10k_us = tset * 1e6
* the next tran makes a new plot: carry the 10 kOhm figures over in variables
set r10 = $&rmax10
set i10 = $&imin10
set fe10 = $&first_err_pct
set tf10 = $&t_first_edge_10k_us
set p10 = $&period_10k_us
* --- 1 MOhm: periods of 0.5 ms (0.55 ms with Cint at its high corner); t_4 near 1.65..1.9 ms
alterparam r = 1meg
reset
* trtol = 1 (ngspice's default is 7): smaller steps through each comparator trip at 2 mV/us;
* without it the 1 MOhm transient stopped with 'timestep too small' at a trip (tt, 379 us)
option trtol=1
tran 100n 2.1m
let th = v(half)[length(v(half)) - 1]
meas tran u1 when v(osc)=$&th rise=1 td=1u
meas tran u2 when v(osc)=$&th rise=2 td=1u
meas tran u3 when v(osc)=$&th rise=3 td=1u
meas tran u4 when v(osc)=$&th rise=4 td=1u
meas tran rmax1m max v(xdut.ramp) from=1u to=$&u4
meas tran imin1m min i(vdds) from=1u to=$&u4
let t_first_edge_us = (u1 - 1u) * 1e6
let first_err_1m_pct = 100 * abs((u2 - u1) / (u3 - u2) - 1)
* the longest time without a rising OSC edge from ENH to t_3 (the counter's watchdog is 2 ms)
let t_gap_max_us = t_first_edge_us
if (u2 - u1) * 1e6 > t_gap_max_us
  let t_gap_max_us = (u2 - u1) * 1e6
end
if (u3 - u2) * 1e6 > t_gap_max_us
  let t_gap_max_us = (u3 - u2) * 1e6
end
let period_1m_us = (u3 - u2) * 1e6
let rmax10 = $r10
let imin10 = $i10
let first_err_pct = $fe10
let t_first_edge_10k_us = $tf10
let period_10k_us = $p10
let ramp_max_v = rmax10
if rmax1m > rmax10
  let ramp_max_v = rmax1m
end
let ramp_max_1m_v = rmax1m
let idd_peak_ma = -1e3 * imin10
if imin1m < imin10
  let idd_peak_ma = -1e3 * imin1m
end
print ramp_max_v first_err_pct idd_peak_ma t_first_edge_us
print t_gap_max_us first_err_1m_pct ramp_max_1m_v t_first_edge_10k_us period_10k_us period_1m_us
.endc
.end
