# made up for the tests of benches/results_tables.py
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85

[[spec]]
name = "centre_frequency"
figure = "filter.fc_mhz"
min = 2410
max = 2470
unit = "MHz"
about = "Centre frequency after trim"

[[spec]]
name = "insertion_loss"
figure = "filter.il_db"
max = 3.5
unit = "dB"
about = "Insertion loss at 2.44 GHz"

[[spec]]
name = "insertion_loss_mismatch"
figure = "filter.il_db"
max = 3.5
unit = "dB"
samples = 2
about = "Insertion loss at 2.44 GHz, mismatch samples"

[[spec]]
name = "function_typical"
figure = "tone.gain_db"
min = -3.5
unit = "dB"
corners = ["tt"]
reason = "made up"
about = "Tone gain, typical"

[[spec]]
name = "model_agreement"
figure = "model.s21_err_db"
max = 0.5
unit = "dB"
about = "|S21| at 2.44 GHz, model against transistors"

[[spec]]
name = "rejection_1g5"
figure = "filter.rej_1g5_db"
min = 15
unit = "dB"
stretch = true
about = "Rejection at 1.5 GHz"

[[spec]]
name = "trim_search_cases"
figure = "trim_search.cases"
min = 4
corners = ["tt"]
reason = "made up"
about = "Cases the self-checking bench ran"
