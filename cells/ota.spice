* Folded-cascode OTA
.subckt ota inn inp out ibias vdd vss

* reference mirror
xmb0 ibias ibias vss vss sg13_lv_nmos w=1u l=4u
* Cascoded like the tail, so that the folding sources keep a fixed ratio to it over corners
xmb1 pbias_low ibias vss vss sg13_lv_nmos w=0.9u l=4u
xmb1c pbias ncascode pbias_low vss sg13_lv_nmos w=2u l=4u
xmb2 pcascode ibias vss vss sg13_lv_nmos w=0.5u l=4u
xmb3 pbias pbias vdd vdd sg13_lv_pmos w=4u l=4u
* The NMOS cascode line has its own PMOS mirror, fed from ibias by an uncascoded leg. Fed from pbias,
* it closed a loop (pbias needs ncascode, ncascode needs pbias) with a zero-current state, and the OTA
* took 1 ms at slow to leave it on leakage (doc/notes/ota-start-up.md).
xmb5 nfeed ibias vss vss sg13_lv_nmos w=0.45u l=4u
xmb6 nfeed nfeed vdd vdd sg13_lv_pmos w=2u l=4u
xmb4 ncascode nfeed vdd vdd sg13_lv_pmos w=2u l=4u

* cascode bias
* Each gate line comes from a stack of four narrow diodes with the cascode's own L, run at
* over ten times the cascode's current density. The Vgs difference is the Vds left to the
* device below, and it scales with kT/q as that device's saturation voltage does.
xmpc1 pstack1 pcascode vdd vdd sg13_lv_pmos w=0.4u l=1u
xmpc2 pstack2 pcascode pstack1 vdd sg13_lv_pmos w=0.4u l=1u
xmpc3 pstack3 pcascode pstack2 vdd sg13_lv_pmos w=0.4u l=1u
xmpc4 pcascode pcascode pstack3 vdd sg13_lv_pmos w=0.4u l=1u
xmnc1 ncascode ncascode nstack1 vss sg13_lv_nmos w=0.5u l=4u
xmnc2 nstack1 ncascode nstack2 vss sg13_lv_nmos w=0.5u l=4u
xmnc3 nstack2 ncascode nstack3 vss sg13_lv_nmos w=0.5u l=4u
xmnc4 nstack3 ncascode vss vss sg13_lv_nmos w=0.5u l=4u

* tail
* Cascoded so that the input common mode reaches out only as a small term, which keeps the
* in-circuit gain reading (vmid driven, vmid - in as input) equal to the differential gain
xmt tail_low ibias vss vss sg13_lv_nmos w=1.1u l=4u m=4
xmtc tail ncascode tail_low vss sg13_lv_nmos w=8u l=4u

* input pair
* Two instances a side for an ABBA layout, each its own mismatch draw
xm1a fold_out inn tail vss sg13_lv_nmos w=4u l=4u ng=2
xm1b fold_out inn tail vss sg13_lv_nmos w=4u l=4u ng=2
xm2a fold_mirror inp tail vss sg13_lv_nmos w=4u l=4u ng=2
xm2b fold_mirror inp tail vss sg13_lv_nmos w=4u l=4u ng=2

* folding current sources
xmp1 fold_mirror pbias vdd vdd sg13_lv_pmos w=16u l=4u ng=4
xmp2 fold_out pbias vdd vdd sg13_lv_pmos w=16u l=4u ng=4

* cascodes
xmc1 mirror pcascode fold_mirror vdd sg13_lv_pmos w=4u l=1u
xmc2 out pcascode fold_out vdd sg13_lv_pmos w=4u l=1u
xmc3 mirror ncascode sink_mirror vss sg13_lv_nmos w=8u l=4u
xmc4 out ncascode sink_out vss sg13_lv_nmos w=8u l=4u

* output mirror
xmn1 sink_mirror mirror vss vss sg13_lv_nmos w=2u l=8u
xmn2 sink_out mirror vss vss sg13_lv_nmos w=2u l=8u
.ends
