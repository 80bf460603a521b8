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
