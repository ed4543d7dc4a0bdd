# ==============================================================================
# limits.toml -- test rows for doc/datasheet_tables.py
# ==============================================================================
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 125

[[spec]]
name = "tc"
figure = "tc.tc_ppm"
max = 60
unit = "ppm/C"
at = {vdd = 1.2}
about = "Box-method temperature coefficient at 1.2 V"

[[spec]]
name = "vref_sigma"
figure = "mc.vref"
max = 0.008
statistic = "sigma/mean"
samples = 4
about = "VREF sigma/mean after calibration"

[[spec]]
name = "psrr"
figure = "psrr.psrr_db"
min = 45
unit = "dB"
about = "DC power-supply rejection"

[[spec]]
name = "idd"
figure = "tran.idd_ua"
max = 25
unit = "uA"
corners = ["tt"]
reason = "typical alone"
about = "Supply current, typical"

[[spec]]
name = "model_match"
figure = "model.err_mv"
max = 2
unit = "mV"
about = "Model against transistor VREF"

[[spec]]
name = "vref_sigma_uncal"
figure = "mc.vref_uncal"
stretch = true
statistic = "sigma/mean"
samples = 4
about = "VREF sigma/mean before calibration"
