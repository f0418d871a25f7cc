# jujora_digital (rtl/jujora_digital.sv: the APB3 registers and the reciprocal counter) through the
# kit's stock OpenROAD flow for ihp-sg13g2 at 10 MHz. Read by flow/run.sh, which runs the flow with
# its work, logs, reports and results under build/flow/.

JUJORA_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = jujora_digital
export DESIGN_NICKNAME = jujora_digital
export PLATFORM = ihp-sg13g2

# SystemVerilog through Yosys's built-in slang front end
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(JUJORA_ROOT)/rtl/jujora_counter.sv $(JUJORA_ROOT)/rtl/jujora_regs.sv \
                       $(JUJORA_ROOT)/rtl/jujora_digital.sv
export SDC_FILE = $(JUJORA_ROOT)/flow/jujora_digital.sdc

# Timing and repair at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, the
# platform's SLOW_LIB_FILES and FAST_LIB_FILES; the 5 % derate is in the SDC. The stock flow repairs
# one corner unless it is given both.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# a small block (874 cells after synthesis) at a low density
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# the Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid (sites 0.48 um wide, rows 3.78 um = 9 x 0.42 um high: 0.48 um in x and
# 0.42 um in y on Metal1 to Metal5; the platform's 0.48 um in y on Metal1, 3 and 5 and 0.42 um in
# x on Metal2 and 4 miss them), and global routing that holds back 30 % of each layer (the
# platform's 5 %)
export MAKE_TRACKS = $(JUJORA_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(JUJORA_ROOT)/flow/fastroute.tcl

# The kit's global density rules, which the flow's DRC checks (Activ and Metal1..Metal5 at 35 % at
# least, TopMetal1/2 at 25 %): a grid without a core ring and a 2 um margin, so that cells and
# their decaps fill nearly the whole block (flow/pdn.tcl), and metal fill denser than the
# platform's within the kit's filler rules (at least 1 um and at most 5 um wide, 0.42 um from fill
# and from metal). flow/fill.json is the platform's fill.json with Metal1, Metal4 and Metal5 in 2.5
# and 1.2 um squares 1.0 um apart and 0.6 um from metal, Metal2 and Metal3 (where the routes are)
# in 2.0 and 1.0 um squares 0.42 um apart and from metal; TopMetal1 and TopMetal2 as the platform's
export PDN_TCL = $(JUJORA_ROOT)/flow/pdn.tcl
export CORE_MARGIN = 2
export USE_FILL = 1
# (the platform sets FILL_CONFIG with a plain =, after this file: override keeps this one)
override export FILL_CONFIG = $(JUJORA_ROOT)/flow/fill.json
