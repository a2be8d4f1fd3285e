# ----------------------------------------------------------------------------
# demo.toml  configuration of the datasheet table tests
# ----------------------------------------------------------------------------

include = "tests/cases/datasheet/demo.limits.toml"

[[spec]]
name   = "ramp_ratio"
figure = "ramp.ramp_ratio"
min    = 0.75
max    = 1.30
about  = "calibration ramp over its nominal"
