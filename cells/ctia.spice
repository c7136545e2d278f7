* Capacitive transimpedance amplifier
.include ota.spice

.subckt ctia in out vmid ibias reset vdd vss

xota in vmid out ibias vdd vss ota

* integration capacitor
* Top plate (PLUS) on the summing node, so the bottom plate's substrate capacitance loads out
xcint in out cap_cmim w=51.6u l=51.6u

* reset driver
xmd1n reset_bar reset vss vss sg13_lv_nmos w=0.3u l=0.13u
xmd1p reset_bar reset vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmd2n reset_buf reset_bar vss vss sg13_lv_nmos w=0.3u l=0.13u
xmd2p reset_buf reset_bar vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* reset switch
* Equal sizes so that the two gate overlaps cancel. L=0.5u keeps VT low enough
* for a vdd/2 gate drive at the slow corner.
xmsn in reset_buf out vss sg13_lv_nmos w=0.5u l=0.5u
xmsp in reset_bar out vdd sg13_lv_pmos w=0.5u l=0.5u
.ends
