# Made-up test input for tests/test_datasheet.py: the implementation's part of a small channel.
include = "tests/cases/datasheet/chan.limits.toml"

[[cell]]
name = "blk"
layout = "build/layout/blk.gds"
extracted = "build/extracted/blk.spice"

[[bench]]
name = "trim"
deck = "benches/trim.sp"

[[bench]]
name = "comparator"
deck = "benches/comparator.sp"

[[bench]]
name = "core"
deck = "benches/core.sp"

[[bench]]
name = "model"
command = "true"

[[spec]]
name = "comparator_current"
figure = "comparator.idd_ua"
max = 100.0
unit = "uA"
about = "one comparator's current"

[[spec]]
name = "core_period"
figure = "core.period_err_pct"
min = -3.0
max = 3.0
unit = "%"
corners = ["tt"]
reason = "the budget names the typical corner"
about = "period against alpha R"
