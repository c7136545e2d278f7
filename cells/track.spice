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

* NMOS cascode line
xnfeed_low nfeed_mid cascode vdd vdd sg13_lv_pmos w=0.15u l=50u
xnfeed_high ncascode cascode nfeed_mid vdd sg13_lv_pmos w=4u l=1u
xncas_high ncascode ncascode ncas_mid vss sg13_lv_nmos w=1u l=1u
xncas_low ncas_mid ncascode vss vss sg13_lv_nmos w=0.15u l=50u

* tail, 40 nA
xtail_low tail_mid cascode vdd vdd sg13_lv_pmos w=0.15u l=50u m=3
xtail_high tail cascode tail_mid vdd sg13_lv_pmos w=4u l=1u m=3

* input pair
* Large, because the pair runs in weak inversion and its offset must not move blind by more than a
* fraction of a millivolt between 0 and 70 C.
xin_blind fold_mirror blind tail vdd sg13_lv_pmos w=8u l=8u
xin_bias fold_out vbias tail vdd sg13_lv_pmos w=8u l=8u

* folding sinks, 56 nA
* The sinks' gm is above the pair's, so their mismatch dominates the offset, and it scales with kT/q. Each
* has 216 um2 of gate in narrow units like the bias line's sink, because wider ones follow the CTIA's diode
* less well (0.6/80 um gave 46 to 68 nA over the corners, these 54 to 60 nA).
xsink_mirror fold_mirror ibias vss vss sg13_lv_nmos w=0.3u l=90u m=8
xsink_out fold_out ibias vss vss sg13_lv_nmos w=0.3u l=90u m=8

* NMOS cascodes
xncas_mirror mirror ncascode fold_mirror vss sg13_lv_nmos w=5u l=1u
xncas_out gate ncascode fold_out vss sg13_lv_nmos w=5u l=1u

* PMOS mirror
* Same size and Vgs as the blind source and its copy, whose gates leak about 33 pA each into the output.
* The mirror's two gates put as much on its own line, so the two sides stay balanced.
xpmir_diode pmir_mid mirror vdd vdd sg13_lv_pmos w=0.5u l=40u
xpmir_out pout_mid mirror vdd vdd sg13_lv_pmos w=0.5u l=40u
xpcas_diode mirror cascode pmir_mid vdd sg13_lv_pmos w=10u l=1u
xpcas_out gate cascode pout_mid vdd sg13_lv_pmos w=10u l=1u

* compensation
* The gate line is the dominant pole. The zero of 2.3 Mohm and 4.4 pF sits near the blind node's pole
* (5.68 Mohm and its line), and the gate's own 0.35 pF behind the resistor is the next pole.
xcomp_r gate comp_mid vss rhigh w=0.5u l=700u
xcomp_c comp_mid vdd cap_cmim w=54u l=54u

* blind source and its copy of two units, 70.4 nA into the DAC
* Long devices in strong inversion: 20 um2 for matching, and a low gm for their gate capacitance, which
* sets the pole behind the compensation resistor. The cascodes hold both drains at the same voltage, wherever iref sits.
xsource source_mid gate vdd vdd sg13_lv_pmos w=0.5u l=40u
xsource_cas blind cascode source_mid vdd sg13_lv_pmos w=10u l=1u
xcopy_a copy_mid gate vdd vdd sg13_lv_pmos w=0.5u l=40u
xcopy_b copy_mid gate vdd vdd sg13_lv_pmos w=0.5u l=40u
xcopy_cas iref cascode copy_mid vdd sg13_lv_pmos w=20u l=1u
.ends track
