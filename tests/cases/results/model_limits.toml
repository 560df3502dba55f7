# The model bench's rows: one against the transistors, one of the model alone
[[spec]]
name = "model_error"
figure = "model.s21_error_db"
max = 1
unit = "dB"
about = "Model error"

[[spec]]
name = "model_match"
figure = "model.s11_max_db"
max = -8
unit = "dB"
about = "Model match"
