# ==============================================================================
# config.toml: a configuration that adds its own row to the small limits
# ==============================================================================

include = "tests/cases/datasheet/limits.toml"

[[spec]]
name   = "off_error_db"
about  = "Gain to the LNA input with EN low, pins at state 0 against state 5"
figure = "receive_off.off_error_db"
min    = 0
max    = 0.5
unit   = "dB"
