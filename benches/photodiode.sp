* pinned photodiode, bench model

* The voltage on q is the charge of the next transfer in fC (1 V = 1 fC of
* electrons). It is loaded while tx is low, so q can be a PWL with one value
* per frame. While tx is low, pd is parked at vpark, above the transfer-gate
* channel, which keeps the gate off in a dark frame. While tx is high the
* charge is drawn out of pd with time constant tau and reaches fd through
* the transfer gate.
*
* Pulling pd down from vpark also discharges its own junction and overlap
* capacitance, which is not transfer. We refund that charge to the count
* with cpd_est. It must stay below the real pd capacitance (about 0.2 fF with
* the gate off), or the refund runs ahead of the sink. The overlap kick on pd
* after the park is released is not refunded, so the first 0.04 fC or so of
* every frame does not reach fd. Read column steps from the column, not from q.

.subckt photodiode pd vss tx q vpark={vdd-0.5} vtx_on={0.9*vdd} tau=4n cpd_est=0.18f

* gate from tx
btxon on vss v = 1/(1+exp(-(v(tx)-vtx_on)/0.02))

* park while tx is low
bpark pd vss i = 1e-4*(1-v(on))*(v(pd)-vpark)

* charge left, 1 V per fC
cleft left vss 1f
bload left vss i = 1e-5*(1-v(on))*(v(left)-v(q))
bspend left vss i = v(on)*max(v(left),0)*1f/tau
bsink pd vss i = v(on)*max(v(left),0)*1f/tau

* refund for the pd capacitance
epd pdcopy vss pd vss 1
cest pdcopy refund {cpd_est}
vrefund refund vss 0
frefund left vss vrefund 1
.ends photodiode
