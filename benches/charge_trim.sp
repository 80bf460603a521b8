* bench charge trim: scales the photodiode charge so the column step is the target at any corner
* A calibration row runs with qstart. Its column is sampled at the reset and signal instants, and
* from trim on the charge is qstart times target over the measured step. Bench-side only.

.subckt charge_trim col q sample_reset sample_signal trim qstart=4.1 target=0.4
sreset col held_reset sample_reset 0 bench_switch
chreset held_reset 0 1p
ssignal col held_signal sample_signal 0 bench_switch
chsignal held_signal 0 1p
bq q 0 v = {qstart} * (1 + v(trim) * ({target} / max(v(held_reset) - v(held_signal), 0.05) - 1))
.model bench_switch sw vt=0.5 vh=0.1 ron=100 roff=1e15
.ends charge_trim
