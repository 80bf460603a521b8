
# converter rows that the datasheet's converter section reads
[[spec]]
name = "comparator_noise"
figure = "comparator_noise.noise_mv"
max = 0.5
unit = "mV rms"
corners = ["slow_hot"]
reason = "0.3 LSB referred to vout"
about = "referred to vout, from .noise, with the auto-zero sample"
