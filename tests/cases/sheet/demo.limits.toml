# Limits of a made-up attenuator, for the datasheet table tests
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.32
temp = 125

[[spec]]
name = "s11"
figure = "sparam.s11_db"
max = -12
unit = "dB"
about = "S11, worst setting"

[[spec]]
name = "iip3"
figure = "twotone.iip3_dbm"
min = 20
unit = "dBm"
about = "IIP3 at 1 GHz"

[[spec]]
name = "iip3_1g2"
figure = "twotone.iip3_1g2_dbm"
min = 26
unit = "dBm"
stretch = true
about = "IIP3 at 1.2 GHz"

[[spec]]
name = "iip3_mismatch"
figure = "mismatch.iip3_min_dbm"
min = 20
unit = "dBm"
samples = 3
about = "IIP3, every mismatch sample"

[[spec]]
name = "current"
figure = "quiescent.iq_ua"
max = 10
unit = "uA"
corners = ["tt"]
reason = "the current is stated at the typical corner"
about = "Quiescent current"

[[spec]]
name = "model_error"
figure = "model.iip3_error_db"
max = 3
unit = "dB"
about = "Model against transistors"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "RTL simulation has no corner"
about = "Decoder bench mismatches"
