# Two crossings and three rows, as in crossings/crossings.toml
kind = "models"
kit  = "ihp-sg13g2"

[[cell]]
name   = "fagra_core"
layout = "build/gds/fagra_core.gds"

[[corner]]
name    = "hot_1v6"
process = "ff"
vdd     = 1.6
temp    = 70

[[corner]]
name    = "cold_3v3"
process = "ss"
vdd     = 3.3
temp    = 0

[[spec]]
name   = "startup"
figure = "startup.start_ms"
max    = 5
unit   = "ms"
about  = "Start-up after a supply ramp"
at     = {ramp = ["1u", "1"]}

[[spec]]
name    = "testpath_vo"
figure  = "testpath.error_vo_mv"
max     = 12
unit    = "mV"
about   = "Test-path error, own supply"
corners = ["cold_3v3"]
reason  = "test path from 2.5 V"

[[spec]]
name   = "function_corners"
figure = "top.failures"
max    = 0
about  = "Whole circuit failures"
