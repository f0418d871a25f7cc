# A made-up sign-off run for tests/test_datasheet.py

Every file under this folder is a made-up test input: a small configuration (`chan.toml` with
`chan.limits.toml`, and a drawn block `blk.toml`), its list of open items (`pending`), a README
with the results markers, and a run of them (`run/`) written by hand in the form that `signoff
run` and the benches leave (report.json, spec/values.csv, each bench's cells.spice, the trim
bench's periods.txt and the model bench's model_curves.csv). No simulation made these figures.

The trim periods are T = a R + b with known errors after the trim at 1 k and 1 M:
tt +0.52 % at 10 k and -0.05 % at 100 k; ss_cold +0.2 and +0.1 %; ff_hot -0.8 and +0.3 %;
tt sample 1 +0.3 and -0.05 %; tt sample 2 +0.1 and +0.4 %.
