# Two rows for the results table tests
[[spec]]
name = "gain"
figure = "tester.gain_db"
min = 12
unit = "dB"
about = "Gain"

[[spec]]
name = "power"
figure = "power.power_mw"
max = 30
unit = "mW"
about = "Power"

[[spec]]
name = "model_error"
figure = "model.s21_error_db"
max = 1
unit = "dB"
about = "Model error"

[[spec]]
name = "delta"
figure = "sparam.delta_max"
max = 1
about = "Greatest |Delta|"
