# made up for the tests of benches/results_tables.py
include = "signoff/antq.limits.toml"

[library]
cells = ["antq_core"]
layout = "build/gds/{cell}.gds"

[[spec]]
name = "rating"
figure = "stress.rating_dbm"
min = 0
unit = "dBm"
about = "Input rating, made up"
