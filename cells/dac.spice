* Bias-correction current DAC

* NMOS unit sink, 1.1 nA
* W/L = 1/325 and 52 um2 of gate in one long device. The narrow unit runs in
* moderate inversion, which lowers both its noise and its mismatch against a
* W/L = 1/100 unit of the same area.
.subckt dac_sink d g s b copies=1
xm1 d g s b sg13_lv_nmos w=0.4u l=130u m={copies}
.ends dac_sink

* PMOS unit source, 1.1 nA
* W/L = 1/800 and 50 um2 in one long device, for low white noise and the unit area of design review R3.
* A larger unit leaks more gate current from the bias line and adds to its charge at power-up: from
* 30 um2 to 50 um2 the array's mid-point moved by 0.3, 0.1 and 1.0 nA at tt, slow and fast (dac bench).
.subckt dac_source d g s b copies=1
xm1 d g s b sg13_lv_pmos w=0.25u l=200u m={copies}
.ends dac_source

.subckt dac_inv a y vdd vss
xmn y a vss vss sg13_lv_nmos w=0.3u l=0.5u
xmp y a vdd vdd sg13_lv_pmos w=0.3u l=0.5u
.ends dac_inv

.subckt dac in vmid iref code5 code4 code3 code2 code1 code0 round vdd vss

* reference, 32 units
xref iref gn vss vss dac_sink copies=32

* gate-source level shift
* At ff and 70 C the gate line is below 5 kT/q, so a diode-connected reference
* would run in triode while the sinks stay saturated. The follower lifts the
* reference drain a Vgs above the gate line instead. Its source load is the
* 32-unit leg that feeds the PMOS reference, so the shift costs no current.
xfollow gp iref gn vss sg13_lv_nmos w=1u l=2u
xleg gn gn vss vss dac_sink copies=32

* loop compensation
* The follower loop rings without it. The series resistor adds a zero, so a
* small capacitor is enough, and iref has little charge to deliver at power-up.
* 3.8 Mohm holds the gate line's closed-loop peaking to 1.1 to 1.8 dB over the
* corners, where 1.9 Mohm peaked by 2.7 dB at fast (dac_loop bench).
xcompr iref compmid vss rhigh w=0.5u l=1200u
xcompc compmid gn cap_cmim w=46u l=46u

* PMOS reference diode, 32 units
xpdiode gp gp vdd vdd dac_source copies=32

* fixed source, 34.5 units for 31.5 LSB
* Three extra units make up for the gate current that the PMOS bias line loses,
* which otherwise left the array's mid-point 1.7, 2.6 and 4.6 nA below zero at
* slow, tt and fast (dac bench, fixed source of 32.5 units).
xfix in gp vdd vdd dac_source copies=34
xhalfa halfmid gp vdd vdd dac_source
xhalfb in gp halfmid vdd dac_source

* round half unit, steered to in or vmid
xrounda roundmid gp vdd vdd dac_source
xroundb roundout gp roundmid vdd dac_source
xsrin in round_b roundout vdd sg13_lv_pmos w=0.15u l=0.13u
xsrmid vmid round_buf roundout vdd sg13_lv_pmos w=0.15u l=0.13u

* binary sink array
* Each bit is one instance of its units in parallel. The kit scales a copy's mismatch by 1/sqrt(m), so a bit's
* current spreads as its independent units would, and the channel benches run with 13 devices a bit, not 13 a unit.
* bit 5
xu5 bit5 gn vss vss dac_sink copies=32

* bit 4
xu4 bit4 gn vss vss dac_sink copies=16

* bit 3
xu3 bit3 gn vss vss dac_sink copies=8

* bit 2
xu2 bit2 gn vss vss dac_sink copies=4

* bit 1
xu1 bit1 gn vss vss dac_sink copies=2

* bit 0
xu0 bit0 gn vss vss dac_sink copies=1

* steering to in or vmid
* Minimum switches, so little channel charge and gate current reach in.
xsin5 in code5_buf bit5 vss sg13_lv_nmos w=0.15u l=0.13u
xsmid5 vmid code5_b bit5 vss sg13_lv_nmos w=0.15u l=0.13u
xsin4 in code4_buf bit4 vss sg13_lv_nmos w=0.15u l=0.13u
xsmid4 vmid code4_b bit4 vss sg13_lv_nmos w=0.15u l=0.13u
xsin3 in code3_buf bit3 vss sg13_lv_nmos w=0.15u l=0.13u
xsmid3 vmid code3_b bit3 vss sg13_lv_nmos w=0.15u l=0.13u
xsin2 in code2_buf bit2 vss sg13_lv_nmos w=0.15u l=0.13u
xsmid2 vmid code2_b bit2 vss sg13_lv_nmos w=0.15u l=0.13u
xsin1 in code1_buf bit1 vss sg13_lv_nmos w=0.15u l=0.13u
xsmid1 vmid code1_b bit1 vss sg13_lv_nmos w=0.15u l=0.13u
xsin0 in code0_buf bit0 vss sg13_lv_nmos w=0.15u l=0.13u
xsmid0 vmid code0_b bit0 vss sg13_lv_nmos w=0.15u l=0.13u

* code drivers
xdrv5a code5 code5_b vdd vss dac_inv
xdrv5b code5_b code5_buf vdd vss dac_inv
xdrv4a code4 code4_b vdd vss dac_inv
xdrv4b code4_b code4_buf vdd vss dac_inv
xdrv3a code3 code3_b vdd vss dac_inv
xdrv3b code3_b code3_buf vdd vss dac_inv
xdrv2a code2 code2_b vdd vss dac_inv
xdrv2b code2_b code2_buf vdd vss dac_inv
xdrv1a code1 code1_b vdd vss dac_inv
xdrv1b code1_b code1_buf vdd vss dac_inv
xdrv0a code0 code0_b vdd vss dac_inv
xdrv0b code0_b code0_buf vdd vss dac_inv
xdrvra round round_b vdd vss dac_inv
xdrvrb round_b round_buf vdd vss dac_inv

.ends dac
