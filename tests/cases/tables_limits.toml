# A small locked-limits file for tests/test_tables.py: three corners and rows
# of each kind that docs/tables.py writes.
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 100
res = "wcs"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.32
temp = 0

[[spec]]
name = "zt"
figure = "ac.zt_dbohm"
min = 58.5
max = 61.5
unit = "dBohm"

[[spec]]
name = "bw"
figure = "ac.bw_mhz"
min = 700
unit = "MHz"

[[spec]]
name = "idd"
figure = "power.idd_ma"
max = 14
corners = ["tt"]
reason = "the typical corner only"
unit = "mA"

[[spec]]
name = "model_bw"
figure = "model.bw_err_pct"
max = 10
unit = "%"
