
# programmable gain
[[spec]]
name = "settling_gain8"
figure = "settle.err_pct"
max = 0.1
unit = "% of the step"
at = {gain = 8}
reason = "gain 8 must settle like gain 4"
about = "the settling row at gain 8"

[[spec]]
name = "settling_gain16"
figure = "settle.err_pct"
max = 0.1
unit = "% of the step"
at = {gain = 16}
reason = "gain 16 is the slowest loop"
about = "the settling row at gain 16"

[[spec]]
name = "function_gain8"
figure = "cycle.vout_err_pct"
max = 1.0
unit = "% of 1.6 V"
corners = ["tt"]
at = {gain = 8}
reason = "the function row must hold at the second gain too"
about = "held output against vref plus 8 times the column step"

[[spec]]
name = "function_gain16"
figure = "cycle.vout_err_pct"
max = 1.0
unit = "% of 1.6 V"
corners = ["tt"]
at = {gain = 16}
reason = "the gain error is largest at the highest gain"
about = "held output against vref plus 16 times the column step"

[[spec]]
name = "offset_gain16"
figure = "offset.vos_out_mv"
max = 6.0
unit = "mV"
corners = ["tt"]
at = {gain = 16}
samples = 30
statistic = "sigma"
reason = "the output offset grows at gain 16"
about = "output-referred column offset sigma at gain 16"

[[spec]]
name = "active_current_gain16"
figure = "cycle.idd_ua"
max = 160
unit = "uA"
corners = ["tt"]
at = {gain = 16}
reason = "the active current limit must hold at the gain that boosts the OTA"
about = "avdd and vdd_pix together at gain 16"
