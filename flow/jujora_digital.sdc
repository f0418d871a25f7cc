# jujora_digital at 10 MHz: timing constraints for the stock OpenROAD flow (flow/config.mk).
# Times in ns. The flow times them at its slow and fast Liberty corners.

current_design jujora_digital

# PCLK is the channel's 10 MHz reference clock CLK
set clk_period 100.0
create_clock -name pclk -period $clk_period [get_ports pclk]
set_clock_uncertainty -setup 0.25 [get_clocks pclk]
set_clock_uncertainty -hold 0.05 [get_clocks pclk]
set_clock_transition 0.5 [get_clocks pclk]

# 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# the microcontroller's APB3 master and its reset, in the PCLK domain: its outputs settle within
# 30 % of the period after the edge and change no sooner than 1 ns after it; the slave's outputs
# must be there 30 % of the period before the next edge
set apb_in [get_ports {presetn psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -max [expr {0.3 * $clk_period}] -clock pclk $apb_in
set_input_delay -min 1.0 -clock pclk $apb_in
set_output_delay -max [expr {0.3 * $clk_period}] -clock pclk \
  [get_ports {prdata[*] pready pslverr irq}]
set_output_delay -min 0.0 -clock pclk [get_ports {prdata[*] pready pslverr irq}]

# EN, SEL, MODE and REF go to the channel's level shifters, which only need them settled well
# within a CLK
set_output_delay -max [expr {0.3 * $clk_period}] -clock pclk [get_ports {en sel[*] mode ref}]
set_output_delay -min 0.0 -clock pclk [get_ports {en sel[*] mode ref}]

# OSC_D is asynchronous to PCLK and enters a two-flop synchroniser: its path to the first flop is
# bounded (a tenth of the period) but has no hold check
set_max_delay 10.0 -ignore_clock_latency -from [get_ports osc]
set_false_path -hold -from [get_ports osc]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
