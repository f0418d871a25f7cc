* startup_case.inc: the start-up benches' circuit and run. The deck sets .param t_ramp0 (when the
* supply ramp starts; it ends at 50 us in every case) and g0 (the pass gate's voltage at t = 0 as a
* share of VDD), then includes this file. The whole channel as transistors (fixture.inc) from every
* node at 0 V (uic) but the pass gate, IN1 (10 kOhm) selected; the logic raises EN 1 us after the
* ramp's end (a microcontroller enables the channel once its supplies are up), and the self-biased
* bias must start by itself. OSC_D is written to start.txt for measure.py startup: from the end of the ramp (50 us)
* to the end of the first period within 1 % of the final one, every later period within it too;
* OSC_D's threshold is 0.54 V, half the lowest VDDD (any level on its edges gives the same period).
* The run ends 90 us after the ramp; a channel not settled by then has no figure.
VDDS vdd_s 0 PWL(0 0 {t_ramp0} 0 50u {vdd})
RVDD vdd_s vdd 0.5
* on-chip decoupling of the analog supply (an estimate)
CVDD vdd 0 100p
VDDDS vddd_s 0 PWL(0 0 {t_ramp0} 0 50u {vddd})
RVDDD vddd_s vddd 0.5
CVDDD vddd 0 100p
* EN and SEL from logic outputs on the VDDD supply (about 1 kOhm on): EN rises at 51 us, SEL = 01
VENS en_s 0 PWL(0 0 51u 0 51.002u {vddd})
REN en_s en 1k
RSEL0 vddd sel0 1k
RSEL1 sel1 0 1k
.include $ROOT/benches/fixture.inc
.include $ROOT/cir/channel.sp
.ic v(xch.xv2i.gate)={g0*vdd}
.save v(osc_d)
.control
tran 0.1u 140u 0 0.1u uic
wrdata start.txt v(osc_d)
.endc
