# A small sign-off configuration for tests/test_tables.py: includes
# tables_limits.toml, extracts its one cell, and has no model bench.
include = "tests/cases/tables_limits.toml"

[library]
cells = ["core"]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "core"
layout = "build/layout/core.gds"
extracted = "build/layout/core_ext.spice"

[[bench]]
name = "ac"
deck = "benches/ac.spice"

[[bench]]
name = "power"
deck = "benches/power.spice"

[[bench]]
name = "offset"
deck = "benches/offset.spice"

[[bench]]
name = "logic"
command = "make -s logic-bench"
no_corners = "RTL simulation"

[[spec]]
name = "offset_cal"
figure = "offset.vos_cal_mv"
min = -6
max = 6
samples = 30
statistic = "3sigma"
unit = "mV"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "RTL simulation"

[[spec]]
name = "q"
figure = "ac.q"
min = 7
stretch = true

[[spec]]
name = "raw"
figure = "offset.vos_raw_mv"
stretch = true
unit = "mV"
