* folded-cascode ota, pmos input
.subckt ota inp inn out avdd vss vbp vcp vcn vbn pd_hv boost_b

* tail
xtail tail vbp avdd avdd sg13_hv_pmos w=96u l=1u ng=8 $ 40 uA, 8 vbp units

* tail boost at gain 16, on while boost_b is low
* Beta falls to 0.052 at gain 16, and the loop took 120 ns a time constant at slow_hot. Half as much
* tail current again raises the pair's gm by about a third. The output branches drop to 10 uA each,
* which the small feedback factor leaves room for.
xboost boost vbp avdd avdd sg13_hv_pmos w=48u l=1u ng=4 $ 20 uA, 4 vbp units
xboost_switch tail boost_b boost avdd sg13_hv_pmos w=10u l=0.4u ng=2 $ wide, so the leg stays out of triode at 3.0 V

* input pair, bodies on the tail for common-mode headroom at 0.7 V
xinp fold_a inp tail tail sg13_hv_pmos w=80u l=0.5u ng=8 $ 300 uS at 20 uA, short L keeps the fold node light
xinn fold_b inn tail tail sg13_hv_pmos w=80u l=0.5u ng=8 $ 300 uS at 20 uA, short L keeps the fold node light

* folding sinks
xsink_a fold_a vbn vss vss sg13_hv_nmos w=24u l=1u ng=8 $ 40 uA, 8 vbn units
xsink_b fold_b vbn vss vss sg13_hv_nmos w=24u l=1u ng=8 $ 40 uA, 8 vbn units

* nmos cascodes
xcasn_a mirror vcn fold_a vss sg13_hv_nmos w=42u l=1.75u ng=8 $ 20 uA at twice unit W/L for a low vdsat, long L for gain
xcasn_b out vcn fold_b vss sg13_hv_nmos w=42u l=1.75u ng=8 $ 20 uA at twice unit W/L for a low vdsat, long L for gain

* pmos wide-swing mirror load, gates on the diode-side cascode drain
xcasp_a mirror vcp load_a avdd sg13_hv_pmos w=24u l=0.5u ng=4 $ unit W/L at 20 uA, short L for the mirror pole
xcasp_b out vcp load_b avdd sg13_hv_pmos w=24u l=0.5u ng=4 $ unit W/L at 20 uA, short L for the mirror pole
xload_a load_a mirror avdd avdd sg13_hv_pmos w=14u l=0.5u ng=4 $ 0.6 of unit W/L, lifts casp_a out of triode at fast_hot
xload_b load_b mirror avdd avdd sg13_hv_pmos w=14u l=0.5u ng=4 $ 0.6 of unit W/L, lifts casp_b out of triode at fast_hot

* fold clamps
* With a PMOS input pair the fold node of the device that takes the whole tail is the one that
* runs away while slewing, up towards the tail node. These diodes sit below threshold at the
* normal fold level and catch it near one threshold above vss.
xclamp_a fold_a fold_a vss vss sg13_hv_nmos w=1u l=2u $ weak, leaks under 0.5 uA at fast_hot
xclamp_b fold_b fold_b vss vss sg13_hv_nmos w=1u l=2u $ weak, leaks under 0.5 uA at fast_hot

* power-down clamp
xpd out pd_hv vss vss sg13_hv_nmos w=2u l=0.5u $ holds out, and the summing node through S_az, at vss

.ends ota
