# ----------------------------------------------------------------------------
# demo.limits.toml  limits of the datasheet table tests
# ----------------------------------------------------------------------------

kind = "models"
kit  = "ihp-sg13g2"

[[spec]]
name   = "range_low"
figure = "vco.f_low_ghz"
max    = 3.20
unit   = "GHz"
about  = "lowest frequency reached"

[[spec]]
name    = "mismatch_mc"
figure  = "cp.mismatch_ua"
max     = 4
unit    = "uA"
samples = 3
about   = "largest |Iup - Idn|, every mismatch sample"

[[spec]]
name   = "phase_margin"
figure = "model.pm_deg"
min    = 50
unit   = "deg"
about  = "least phase margin (model)"

[[spec]]
name    = "power"
figure  = "loop.power_mw"
max     = 100
unit    = "mW"
corners = ["typical"]
reason  = "power is stated at the typical corner"
about   = "power from both supplies in lock"
