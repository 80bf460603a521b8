# crucds test configuration: the benches and the own row that the datasheet tests read
include = "signoff/crucds.limits.toml"

[[bench]]
name = "stability"
command = "python3 measure/stability_bench.py"

[[bench]]
name = "seq_tb"
command = "make -s seq_tb"
no_corners = "the sequencer bench is a zero-delay RTL simulation in Icarus"

[[spec]]
name = "wake_fast_cold"
figure = "wake.t_ready_us"
max = 2.0
unit = "us"
corners = ["fast_hot"]
at = {temp = -40}
reason = "ff MOS at -40 C is a crossing that no corner holds"
about = "the wake row at the fast corner's supplies, cold"

[[spec]]
name = "lag"
figure = "inl.lag_mv"
max = 0.16
unit = "mV"
reason = "a dark row after a full-scale row must read as a dark row"
about = "the inl bench's dark row after full scale, against the dark row after it"

[[spec]]
name = "supply_step"
figure = "supply_step.avdd_step_mv"
max = 1.0
unit = "mV"
corners = ["tt", "slow_hot"]
reason = "an avdd step between the samples shows as row noise"
about = "move of the held output for a 50 mV step on avdd"

[[spec]]
name = "pixel_supply_step"
figure = "supply_step.pixel_step_mv"
max = 20
unit = "mV"
corners = ["tt"]
stretch = true
reason = "the follower's overlap couples vdd_pix onto the floating diffusion"
about = "move of the held output for a 50 mV step on vdd_pix"
