* clock_analog.inc: the counter's 10 MHz reference clock as an analog node: a logic driver's
* output at VDDD (1 kOhm, 2 ns edges, first rising edge at 50 ns) into the counter's clock pin
* (2 fF) and its adc_bridge (in_low = in_high = VDDD/2, so that no edge passes through X). Drives
* the digital node c_clk of benches/counter.inc.
VCNTCLK cnt_clk_s 0 PULSE(0 {vddd} 50n 2n 2n 48n 100n)
RCNTCLK cnt_clk_s cnt_clk 1k
CCNTCLK cnt_clk 0 2f
ACNTCLK [cnt_clk] [c_clk] cnt_clk_adc
.model cnt_clk_adc adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=0.1n fall_delay=0.1n)
