* Tracking reference: blind bolometer held at vbias, its current copied into the DAC's iref

.subckt track blind vbias iref ibias vdd vss

* cascode gate line
* The low device is over a thousand times weaker than the high one, so it takes about 0.33 V of Vds at
* every corner, and every PMOS under a cascode on this line gets the same. It is small (7.5 um2), because the
* line must fall from vdd within about 25 us of power-up and a larger long device leaks tens of pA of
* gate current.
xbias_sink cascode ibias vss vss sg13_lv_nmos w=0.3u l=40u
xbias_low bias_mid cascode vdd vdd sg13_lv_pmos w=0.15u l=50u
xbias_high cascode cascode bias_mid vdd sg13_lv_pmos w=4u l=1u

* NMOS cascode line, 7 nA
xnfeed_low nfeed_mid cascode vdd vdd sg13_lv_pmos w=0.15u l=100u
xnfeed_high ncascode cascode nfeed_mid vdd sg13_lv_pmos w=4u l=1u
xncas_high ncascode ncascode ncas_mid vss sg13_lv_nmos w=1u l=1u
xncas_low ncas_mid ncascode vss vss sg13_lv_nmos w=0.15u l=50u

* tail, 70 nA
* Most of the cell's current goes here, because the pair's noise reaches iref unattenuated and falls
* with its current.
xtail_low tail_mid cascode vdd vdd sg13_lv_pmos w=0.15u l=50u m=5
xtail_high tail cascode tail_mid vdd sg13_lv_pmos w=4u l=1u m=5

* input pair
* Wide, so that it sits deep in weak inversion (gm/I near 30), with 128 um2 each for its offset and
* flicker noise. A longer pair of the same area is noisier, and a wider one loads blind for no gain.
xin_blind fold_mirror blind tail vdd sg13_lv_pmos w=32u l=4u ng=4
xin_bias fold_out vbias tail vdd sg13_lv_pmos w=32u l=4u ng=4

* folding sinks, 42 nA
* Only 7 nA above half the tail, so the PMOS mirror carries little current and adds little noise. When the
* pair slews, the overfed side's cascode cuts off and the output still moves at the sink current.
* The fingers are 0.3 um wide like the bias line's sink, so that tail and sinks follow the CTIA's diode
* alike over the corners (1 um wide sinks starved the mirror at fast). They are fingers of one device
* because the kit draws one width error an instance, which on a single 0.3 um device set most of the
* offset's drift (doc/notes/track-mismatch.md).
xsink_mirror fold_mirror ibias vss vss sg13_lv_nmos w=1.8u l=90u ng=6
xsink_out fold_out ibias vss vss sg13_lv_nmos w=1.8u l=90u ng=6

* NMOS cascodes
xncas_mirror mirror ncascode fold_mirror vss sg13_lv_nmos w=5u l=1u
xncas_out gate ncascode fold_out vss sg13_lv_nmos w=5u l=1u

* PMOS mirror
* Weak cascodes leave the mirror about 0.2 V, so the output can rise to within 0.35 V of vdd, where the
* gate line sits at fast.
xpmir_diode pmir_mid mirror vdd vdd sg13_lv_pmos w=0.5u l=40u
xpmir_out pout_mid mirror vdd vdd sg13_lv_pmos w=0.5u l=40u
xpcas_diode mirror cascode pmir_mid vdd sg13_lv_pmos w=0.5u l=20u
xpcas_out gate cascode pout_mid vdd sg13_lv_pmos w=0.5u l=20u

* compensation
* The gate line is the dominant pole, and the zero of about 3.2 Mohm and 4.4 pF sits near the blind node's
* pole. The capacitor is split between vdd (2.6 pF) and vss (1.7 pF) so that the line starts near 0.6 vdd
* at power-up rather than at vdd. The copies then conduct about 15 us after power-up and the DAC's loop
* starts early, which took track_start at slow from 160 to 109 us (doc/notes/track-start-up.md).
xcomp_r gate comp_mid vss rhigh w=0.5u l=1000u
xcomp_c comp_mid vdd cap_cmim w=42u l=42u
xcomp_c2 comp_mid vss cap_cmim w=34u l=34u

* blind source and its copy of two units, 70.4 nA into the DAC
* Each unit is a weak-inversion device over 6.2 Mohm of rhigh (0.22 V at tt), so its current noise is
* nearly the resistor's 4kT/R, without flicker, and its threshold and width errors are divided by about
* seven. The resistor is as long as the copy's headroom allows at slow and 0 C, where it drops 0.27 V and
* leaves 0.13 V each to the copy and its cascode above iref (doc/notes/track-noise.md). The devices leak
* 8 pA of gate current each at tt.
xsource_r vdd source_deg vdd rhigh w=0.5u l=1900u
xsource source_mid gate source_deg vdd sg13_lv_pmos w=8u l=10u
xcopy_a_r vdd copy_deg_a vdd rhigh w=0.5u l=1900u
xcopy_a copy_mid gate copy_deg_a vdd sg13_lv_pmos w=8u l=10u
xcopy_b_r vdd copy_deg_b vdd rhigh w=0.5u l=1900u
xcopy_b copy_mid gate copy_deg_b vdd sg13_lv_pmos w=8u l=10u

* cascodes, each in its own well
* They hold both drains at the same voltage wherever iref sits. Tying each well to its source and drawing
* them wide lowers their Vsg by about 0.1 V, which the copy needs at slow.
xsource_cas blind cascode source_mid source_mid sg13_lv_pmos w=20u l=1u ng=2
xcopy_cas iref cascode copy_mid copy_mid sg13_lv_pmos w=40u l=1u ng=4
.ends track
