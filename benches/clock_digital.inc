* clock_digital.inc: the counter's 10 MHz reference clock as a digital node (XSPICE d_osc at a fixed
* frequency; 2 ns rise and fall delays, first rising edge at 50 ns), for whole-channel benches.
* The clock reaches only the counter's logic, never an analog block of the channel; as an analog
* node its four breakpoints a period cut the whole channel's time step to the clock's edges
* (a 20 us scratch run at tt: 19357 time points with the analog clock, 7359 with this one).
* benches/clock_analog.inc is the same clock as an analog node, used by the cosim bench.
* Drives the digital node c_clk of benches/counter.inc.
VCNTCTL cnt_clk_ctl 0 0.5
ACNTCLK cnt_clk_ctl c_clk cnt_clk_osc
.model cnt_clk_osc d_osc(cntl_array=[0 1] freq_array=[10e6 10e6] duty_cycle=0.5 init_phase=180
+ rise_delay=2n fall_delay=2n)
