* single-slope comparator of the column converter

* The gates take vout and the ramp through capacitors and rise with vout by up to 1.7 V before the
* trip, so an NMOS pair whose gates are reset to vb, near the bottom of its range, keeps its tail
* headroom at avdd 3.0 V without an attenuator and the noise it costs. Its offset is stored at its
* output, on the capacitors into the second stage, whose switches open after the input switches and
* so also take back the charge and kT/C that the input switches leave on the gates.
.subckt comparator vout ramp caz caz_b cmp pd_hv pd_hv_b avdd vddl vss vbp vcp vcn vbn

* input capacitors, top plates on the gates
xcin_a1 ga vout cap_cmim w=6.45u l=6.45u $ four 62.5 fF units a side, the gate and wiring take 3% of the step
xcin_a2 ga vout cap_cmim w=6.45u l=6.45u
xcin_a3 ga vout cap_cmim w=6.45u l=6.45u
xcin_a4 ga vout cap_cmim w=6.45u l=6.45u
xcin_b1 gb ramp cap_cmim w=6.45u l=6.45u
xcin_b2 gb ramp cap_cmim w=6.45u l=6.45u
xcin_b3 gb ramp cap_cmim w=6.45u l=6.45u
xcin_b4 gb ramp cap_cmim w=6.45u l=6.45u

* reset level vb, one pair device on a diode
xvb_src vb vbp avdd avdd sg13_hv_pmos w=1.5u l=1u $ eighth of a vbp unit, 0.6 uA
xvb_pair vb vb vb_tail vss sg13_hv_nmos w=1u l=0.5u $ the pair's current density
xvb_tail vb_tail vb_tail vss vss sg13_hv_nmos w=0.5u l=1u $ sets the tails near 0.75 V, twice what a cascoded sink needs
xvb_pd vb pd_hv vss vss sg13_hv_nmos w=0.5u l=0.45u $ clamp, holds a static level only

* reset phases
* reset_b follows caz_b through a transmission gate and is pulled low in power-down, so every gate
* node is driven. reset_late falls 5 to 9 ns after reset.
xrb_pd reset_b pd_hv vss vss sg13_hv_nmos w=0.5u l=0.45u $ logic on avdd at the smallest sizes in use
xrb_n reset_b pd_hv_b caz_b vss sg13_hv_nmos w=0.5u l=0.45u
xrb_p reset_b pd_hv caz_b avdd sg13_hv_pmos w=1u l=0.4u
xr_p reset reset_b avdd avdd sg13_hv_pmos w=1u l=0.4u
xr_n reset reset_b vss vss sg13_hv_nmos w=0.5u l=0.45u $ fast falling edge, the input switches open first
xlate_p reset_late reset_b avdd avdd sg13_hv_pmos w=1u l=0.4u
xlate_n reset_late reset_b vss vss sg13_hv_nmos w=0.3u l=12u $ slow falling edge
xlate_c vss reset_late vss vss sg13_hv_nmos w=2u l=2u $ 19 fF gate load for the delay

* input reset switches
* NMOS alone, which still has about 0.4 V of overdrive at vb, near 1.5 V, with its gate at avdd.
xrst_a ga reset vb vss sg13_hv_nmos w=0.5u l=0.45u $ small for low channel charge, which the storage takes back
xrst_b gb reset vb vss sg13_hv_nmos w=0.5u l=0.45u

* first stage
xt1 t1_mid vbn vss vss sg13_hv_nmos w=3u l=1u $ one unit, 5 uA
xt1c tail1 vcn t1_mid vss sg13_hv_nmos w=3u l=1u $ holds the current while the tail follows the input level
xa1 oa ga tail1 vss sg13_hv_nmos w=4u l=0.5u $ 2.5 uA, short and narrow so little gate charge moves at the trip
xb1 ob gb tail1 vss sg13_hv_nmos w=4u l=0.5u
xra avdd oa vss rppd w=0.5u l=192u b=0 $ 100 kohm, gain near 4, leaves the pair 0.3 V at full scale and 3.0 V
xrb avdd ob vss rppd w=0.5u l=192u b=0

* kickback neutralisation
* The drain that rises at the trip couples into its gate through the overlap, and the other drain
* falls by as much. A device with both ends on the other drain takes that charge back, so the held
* vout moves under 0.1 mV before the output edge. It stays off, since its gate never rises a
* threshold above that drain.
xna ob ga ob vss sg13_hv_nmos w=3u l=0.5u $ two overlaps of 3 um, half again the pair's, so it also takes back part of the tail's kick
xnb oa gb oa vss sg13_hv_nmos w=3u l=0.5u

* output offset storage
xcc_a xa oa cap_cmim w=6.45u l=6.45u $ one unit, 0.88 of the first stage's swing reaches the second pair
xcc_b xb ob cap_cmim w=6.45u l=6.45u
xrst_xa xa reset_late vb vss sg13_hv_nmos w=0.5u l=0.45u $ its resistance with Cc limits the first stage noise that is stored
xrst_xb xb reset_late vb vss sg13_hv_nmos w=0.5u l=0.45u

* second stage
xt2 t2_mid vbn vss vss sg13_hv_nmos w=1.5u l=1u $ half unit, 2.5 uA
xt2c tail2 vcn t2_mid vss sg13_hv_nmos w=1.5u l=1u $ cascode, as in the first stage
xa2 s2 xa tail2 vss sg13_hv_nmos w=4u l=0.5u $ the first pair's current density, so vb serves both stages
xb2 m2 xb tail2 vss sg13_hv_nmos w=4u l=0.5u
xm2d m2 m2 avdd avdd sg13_hv_pmos w=2u l=1u $ 1.25 uA, long for matching
xm2o s2 m2 avdd avdd sg13_hv_pmos w=2u l=1u

* third stage, s3 rises at the trip
xp3 s3 s2 avdd avdd sg13_hv_pmos w=2u l=0.4u $ turns on once s2 falls about 0.9 V from avdd
xn3 s3 vbn vss vss sg13_hv_nmos w=1.5u l=2u $ 1.25 uA, long so its current holds with 3 V across it

* output at vddl
xo1p cmp_b s3 vddl vddl sg13_hv_pmos w=2u l=0.4u $ hv input takes the avdd swing, so a plain inverter on vddl shifts down
xo1n cmp_b s3 vss vss sg13_hv_nmos w=1u l=0.45u $ half the PMOS width, as in the bias_ok down-shift
xo2p cmp cmp_b vddl vddl sg13_hv_pmos w=2u l=0.4u $ drives the counter's input, about 5 fF
xo2n cmp cmp_b vss vss sg13_hv_nmos w=1u l=0.45u

* power-down clamps
* The bias clamps its lines, reset forces the gates to vb and vb is pulled to vss. These clamps
* hold the nodes that no current defines then, and cmp goes low.
xpd_t1 tail1 pd_hv vss vss sg13_hv_nmos w=0.3u l=0.45u $ narrowest, so its leakage takes nothing from the tail
xpd_t2 tail2 pd_hv vss vss sg13_hv_nmos w=0.3u l=0.45u
xpd_s2 s2 pd_hv_b avdd avdd sg13_hv_pmos w=0.5u l=0.4u $ holds xp3 off
xpd_s3 s3 pd_hv vss vss sg13_hv_nmos w=0.5u l=0.45u $ sets cmp low

* wire and plate estimates
* cap_cmim carries no plate parasitics, so each unit's bottom plate gets about 1 fF on its node.
cwire_vout vout vss 5f $ estimate, four bottom plates and routing
cwire_ramp ramp vss 5f
cwire_ga ga vss 3f $ estimate, routing to the pair, its neutralising device and the switch
cwire_gb gb vss 3f
cwire_oa oa vss 4f $ estimate, a bottom plate and routing
cwire_ob ob vss 4f
cwire_xa xa vss 2f
cwire_xb xb vss 2f
cwire_vb vb vss 5f $ estimate, routing to four switches
cwire_s2 s2 vss 2f
cwire_s3 s3 vss 2f
.ends comparator
