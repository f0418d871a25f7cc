core_reversals: what each reversal of the ramp costs, the summing node's step and Cint, for a model
* osc_core with the mirror and the bias block (core_fixture.inc: the drawn core's extracted
* netlist in the sign-off), fed an ideal sensor current IIN at the mirror's input, so that the
* core runs at the currents of 1 k, 10 k, 100 k and 1 MOhm. The bench gives the comparators'
* static trips as the parameters vth (the upper one's with the ramp rising) and vtl (the lower
* one's with it falling), from model/comparators.sp.
* At each reversal the ramp passes the trip level, overshoots while the comparator, the latch
* and the steering switch act (td), is lifted further by the summing node's step 2 I / Gm, which
* it carries, and comes back through the same level: the time this adds to the period is
* l = 2 td + 2 Cint / Gm, and a charge Q that the reversal puts on Cint adds Q / I. Each segment
* of the ramp is a straight line away from the reversal, so l is taken between the lines, not
* the crossings themselves (near the reversal the ramp carries the switches' and the
* comparator's charge kicks, tens of uV, which at 1 MOhm cross the level more than once): the
* line before it through the ramp at 90 and 30 mV before the trip, the line after it through
* the ramp at 30 and 90 mV back inside the swing, each extended to the trip level (t0 before,
* t1 after), l = t1 - t0. The step: SUM against VCM where the ramp is 30 mV inside the swing
* after the reversal less the same before it, the integrator's input error I / Gm on each side.
* The slopes of the two lines (sa before, sb after) give Cint with the mirror's currents.
* 10 k, 100 k, 1 M: a partial ramp near each threshold, not whole periods (a 1 MOhm period is
* 0.5 ms): from the operating point with the ramp 100 mV before the trip, the latch set for the
* right direction (.ic on the ramp, SUM and DUMP at VCM and Q) and the core otherwise settled,
* to 90 mV back inside the swing. 1 k: its half period (250 ns) leaves no room for that, so whole
* periods from a settled state (the ramp at 0.95 V, rising) and the second reversal at each
* threshold (the third gave the same l within 0.01 ns, tt).
* Writes reversals.txt, a line a reversal: side (1 upper, 0 lower), iin, l, the step (V), sa,
* sb (V/s), and for information the comparator's own delay (t0 to its OUT at VDD/2) and Q's.
.param iin=2u r0=1.0 q0=0
VENS enh_s 0 {vdd}
IIN drain 0 {iin}
.include $ROOT/benches/core_fixture.inc
.csparam vth={vth}
.csparam vtl={vtl}
.ic v(xdut.ramp)={r0} v(xdut.sum)=1.05 v(xdut.q)={q0*vdd} v(xdut.dump)=1.05
.save v(xdut.ramp) v(xdut.sum) v(xdut.q) v(xdut.ch) v(xdut.cl) v(half) v(vcm)
.control
shell rm -f reversals.txt
* --- partial runs: 10 k, 100 k, 1 M, upper then lower threshold
set k = 1
foreach ii 2e-5 2e-6 2e-7
  * nominal slope I/10 over 10 pF; the run allows for a slope 25 % lower (Cint at wcs)
  let s = $ii / 10 / 10p
  let tstop = 1.25 * 0.2 / s + 0.5u
  let tmax = tstop / 100
  * upper threshold: the ramp rising from 100 mV below the trip, Q low
  let r0 = vth - 0.1
  alterparam iin = $ii
  alterparam r0 = $&r0
  alterparam q0 = 0
  reset
  tran $&tmax $&tstop 0 $&tmax
.include $ROOT/model/reversal_upper.inc
  * lower threshold: the ramp falling from 100 mV above the trip, Q high
  let r0 = vtl + 0.1
  alterparam r0 = $&r0
  alterparam q0 = 1
  reset
  tran $&tmax $&tstop 0 $&tmax
.include $ROOT/model/reversal_lower.inc
end
* --- 1 k: whole periods from a settled state (the ramp at 0.95 V, rising), the second reversal
* at each threshold
set k = 2
set ii = 2e-4
alterparam iin = 2e-4
alterparam r0 = 0.95
alterparam q0 = 0
reset
* 2.2 us: two periods and the return at ss_cold (Cint at wcs, slower reversals; 1.6 us fell
* short there)
tran 5n 2.2u 0 5n
.include $ROOT/model/reversal_upper.inc
.include $ROOT/model/reversal_lower.inc
.endc
.end
