# crucds test limits: three corners and a few rows for the datasheet generator's tests
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vddl = 1.2}

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 3.0
temp = 125
res = "wcs"
params = {vddl = 1.08}

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 3.6
temp = 125
res = "bcs"
params = {vddl = 1.32}

[[spec]]
name = "settling"
figure = "settle.err_pct"
max = 0.1
unit = "% of the step"

[[spec]]
name = "wake"
figure = "wake.t_ready_us"
max = 2.0
unit = "us"

[[spec]]
name = "wake_stretch"
figure = "wake.t_ready_us"
max = 1.0
unit = "us"
stretch = true

[[spec]]
name = "powerdown_current"
figure = "pd.idd_na"
max = 300
unit = "nA"

[[spec]]
name = "active_current"
figure = "cycle.idd_ua"
max = 160
unit = "uA"
corners = ["tt"]

[[spec]]
name = "noise"
figure = "noise.vn_in_uv"
max = 500
unit = "uV rms"
corners = ["slow_hot"]

[[spec]]
name = "offset"
figure = "offset.vos_in_mv"
max = 1.5
unit = "mV"
corners = ["tt"]
samples = 30
statistic = "sigma"

[[spec]]
name = "inl"
figure = "inl.inl_pct"
max = 0.2
unit = "% of full scale"

[[spec]]
name = "stability_autozero"
figure = "stability.pm_az_deg"
min = 60
unit = "deg"

[[spec]]
name = "model_agreement"
figure = "model.agree_mv"
max = 3.0
unit = "mV"

[[spec]]
name = "sequencer_bench"
figure = "seq_tb.errors"
max = 0
