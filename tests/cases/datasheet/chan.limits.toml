# Made-up test input for tests/test_datasheet.py: the specification's part of a small channel.
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = { vddd = 1.2 }

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 2.7
temp = -40
res = "wcs"
cap = "wcs"
params = { vddd = 1.08 }

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.6
temp = 85
res = "bcs"
cap = "bcs"
params = { vddd = 1.32 }

[[spec]]
name = "trim_error"
figure = "trim.err_max_pct"
max = 1.0
unit = "%"
about = "largest error at 10 and 100 kOhm after the trim"

[[spec]]
name = "trim_error_mismatch"
figure = "trim.err_max_pct"
max = 1.0
unit = "%"
samples = 2
about = "the same over mismatch samples"

[[spec]]
name = "conversion_spread"
figure = "model.spread_pct"
max = 0.02
unit = "%"
about = "worst 1-sigma spread of a conversion; model"

[[spec]]
name = "flow_hold"
figure = "flow.hold_slack_ns"
min = 0.0
unit = "ns"
corners = ["tt"]
reason = "the flow has corners of its own"
about = "worst hold slack"
