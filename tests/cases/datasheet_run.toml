# Written by doc/record.py from build/signoff/crucds, do not edit
[run]
name = "CI run"
commit = "0123456789abcdef0123456789abcdef01234567"
date = "2026-12-24"
verdict = "OPEN"
release = false
spec_seconds = 1200.0
inputs_checked = 19
extracted = ["bias", "ota"]
schematic = ["col_sink", "lvlshift", "pixel", "sg13g2_inv_1"]
how = ".ci/run on a clean clone"

[schematic]
date = "2026-12-23"
cells = ["bias", "col_sink", "lvlshift", "ota", "pixel", "sg13g2_inv_1"]

[offsets]
samples = 5
corner = "tt"
date = "2026-12-22"
extracted = ["bias", "ota"]
schematic = ["col_sink", "lvlshift"]
same_netlists = true
