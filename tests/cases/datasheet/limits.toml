# ==============================================================================
# limits.toml: small limits of the datasheet table's known answer
# ==============================================================================

[[corner]]
name = "tt"

[[corner]]
name = "ss_hot"

[[corner]]
name = "ss_cold"

[[corner]]
name = "ff_cold"

[[spec]]
name   = "s21_db"
about  = "S21 at 2.45 GHz"
figure = "sparam.s21_db"
min    = 10
unit   = "dB"

[[spec]]
name   = "nf_db"
about  = "Noise figure at 2.45 GHz"
figure = "noise.nf_db"
min    = 0
max    = 6
unit   = "dB"

[[spec]]
name   = "s11_db"
about  = "Worst S11 over 2.4 to 2.5 GHz"
figure = "sparam.s11_db"
max    = -10
unit   = "dB"

[[spec]]
name    = "atten_monotonic_mismatch"
about   = "Least gain step over a mismatch run"
figure  = "steps.min_step_db"
min     = 0
unit    = "dB"
samples = 20

[[spec]]
name    = "power_mw"
about   = "Supply power"
figure  = "power.power_mw"
min     = 0
max     = 30
unit    = "mW"
corners = ["tt"]

[[spec]]
name   = "model_s21_error_db"
about  = "Model against transistors"
figure = "model.s21_error_db"
min    = 0
max    = 0.5
unit   = "dB"

[[spec]]
name    = "nf_typ_db"
about   = "Noise figure, typical corner"
figure  = "noise.nf_db"
max     = 4.5
unit    = "dB"
corners = ["tt"]
stretch = true
