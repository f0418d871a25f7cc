startup: from the end of the supply ramp to a period within 1 % of its final value, at 10 kOhm
* The whole channel as transistors (fixture.inc) from every node at 0 V (uic), IN1 (10 kOhm)
* selected, EN held high by the logic from power-up (the worst start: nothing waits for the bias).
* VDD and VDDD ramp together and end at 50 us in every case; the cases are a slow ramp (0 to 50 us)
* and a fast one (49 to 50 us), the pass gate starting low, and the fast ramp with the pass gate
* starting at VDD. The self-biased bias must start by itself. Each case's OSC_D is written to
* start_N.txt; measure.py startup prints t_start_us, the slowest case: from the end of the ramp to
* the end of the first period within 1 % of the final one (every later period within it too).
.param t_ramp0=0 g0=0
VDDS vdd_s 0 PWL(0 0 {t_ramp0} 0 50u {vdd})
RVDD vdd_s vdd 0.5
* on-chip decoupling of the analog supply (an estimate)
CVDD vdd 0 100p
VDDDS vddd_s 0 PWL(0 0 {t_ramp0} 0 50u {vddd})
RVDDD vddd_s vddd 0.5
CVDDD vddd 0 100p
* EN and SEL from logic outputs on the VDDD supply (about 1 kOhm on): EN high, SEL = 01
REN vddd en 1k
RSEL0 vddd sel0 1k
RSEL1 sel1 0 1k
.include $ROOT/benches/fixture.inc
.include $ROOT/cir/channel.sp
.ic v(xch.xv2i.gate)={g0*vdd}
.save v(osc_d)
.control
* slow ramp, pass gate low
alterparam t_ramp0 = 0
alterparam g0 = 0
reset
tran 0.1u 180u 0 0.1u uic
wrdata start_1.txt v(osc_d)
* fast ramp, pass gate low
alterparam t_ramp0 = 49u
alterparam g0 = 0
reset
tran 0.1u 180u 0 0.1u uic
wrdata start_2.txt v(osc_d)
* fast ramp, pass gate at VDD
alterparam t_ramp0 = 49u
alterparam g0 = 1
reset
tran 0.1u 180u 0 0.1u uic
wrdata start_3.txt v(osc_d)
.endc
.end
