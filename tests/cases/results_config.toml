# Rows of the results fixture

[[spec]]
name = "gain_a"
figure = "trim.gain_285_db"
min = 20.0
unit = "dB"
about = "gain with the worst value listed first"

[[spec]]
name = "gain_b"
figure = "trim.gain_315_db"
min = 20.0
unit = "dB"
about = "gain with the worst value listed last"

[[spec]]
name = "nf_a"
figure = "trim.nf_285_db"
max = 4.0
unit = "dB"
about = "noise figure with the worst value listed first"

[[spec]]
name = "nf_b"
figure = "trim.nf_315_db"
max = 4.0
unit = "dB"
about = "noise figure with the worst value listed last, |Delta| escaped"

[[spec]]
name = "step_mismatch"
figure = "sweep.input_step_min_ratio"
min = 0.5
samples = 3
about = "input step in every mismatch sample"

[[spec]]
name = "power"
figure = "power.supply_mw"
max = 8.0
unit = "mW"
corners = ["tt_027C_1v80"]
about = "supply power at typical"

[[spec]]
name = "nf_stretch"
figure = "trim.nf_315_db"
max = 3.0
unit = "dB"
stretch = true
corners = ["tt_027C_1v80"]
about = "noise figure at typical"
