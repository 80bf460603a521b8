* bench charge trim: sets the photodiode charge for a target column step at any corner
* Two calibration rows run on qstart and on a first estimate, and their column is sampled at the
* reset and signal instants. A secant through the two steps then gives the charge for the target,
* which also absorbs the charge the bench photodiode loses before the transfer gate conducts.
* Bench-side only.

.subckt charge_trim col q sample1_reset sample1_signal sample2_reset sample2_signal trim1 trim2
+ qstart=4.1 target=0.4
* buffered, so the holding capacitors never load the column
ebuffer sensed 0 col 0 1
s1r sensed h1r sample1_reset 0 bench_switch
c1r h1r 0 1p
s1s sensed h1s sample1_signal 0 bench_switch
c1s h1s 0 1p
s2r sensed h2r sample2_reset 0 bench_switch
c2r h2r 0 1p
s2s sensed h2s sample2_signal 0 bench_switch
c2s h2s 0 1p

* first estimate from a line through zero, then the secant
bq1 q1 0 v = {qstart} * {target} / max(v(h1r) - v(h1s), 0.05)
bds ds 0 v = (v(h2r) - v(h2s)) - (v(h1r) - v(h1s))
bq2 q2 0 v = v(q1) + ({target} - (v(h2r) - v(h2s)))
+ * (abs(v(ds)) > 0.01 ? (v(q1) - {qstart}) / v(ds) : v(q1) / max(v(h2r) - v(h2s), 0.05))
bq q 0 v = {qstart} + v(trim1) * (v(q1) - {qstart}) + v(trim2) * (v(q2) - v(q1))
.model bench_switch sw vt=0.5 vh=0.1 ron=100 roff=1e15
.ends charge_trim
