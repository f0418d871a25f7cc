startup_gate_high: from the end of the supply ramp to a period within 1 % of its final value, at 10 kOhm
* The whole channel starting from power-up with a fast supply ramp (49 to 50 us), the pass gate
* starting at VDD (benches/startup_case.inc has the circuit and the measurement).
.param t_ramp0=49u g0=1
.include $ROOT/benches/startup_case.inc
.end
