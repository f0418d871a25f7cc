# Made-up test input for tests/test_datasheet.py: a drawn block's own configuration.
kind = "analog"
kit = "ihp-sg13g2"

[[cell]]
name = "blk"
ports = "A B"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[bench]]
name = "blkbench"
deck = "benches/mirror.sp"

[[spec]]
name = "blk_gain"
figure = "blkbench.gain_db"
min = 60.0
unit = "dB"
about = "gain of the drawn block"
