# ==============================================================================
# config_missing.toml: a configuration whose include is not there
# ==============================================================================

include = "tests/cases/datasheet/nothing.toml"
