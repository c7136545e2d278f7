* Bias-correction current DAC

* NMOS unit sink, 1.1 nA
* W/L = 1/325 and 52 um2 of gate in one long device. The narrow unit runs in
* moderate inversion, which lowers both its noise and its mismatch against a
* W/L = 1/100 unit of the same area.
* Copies are fingers of one device, each 0.4 um wide, so that the kit draws the threshold and mobility
* mismatch for their whole area and one width error for their whole width (doc/notes/dac-width-mismatch.md).
.subckt dac_sink d g s b copies=1
xm1 d g s b sg13_lv_nmos w={0.4u*copies} l=130u ng={copies}
.ends dac_sink

* PMOS unit source, 1.1 nA
* W/L = 1/800 and 50 um2 in one long device, for low white noise and the unit area of design review R3.
.subckt dac_source d g s b copies=1
xm1 d g s b sg13_lv_pmos w=0.25u l=200u m={copies}
.ends dac_source

* tail sinks, the channel's bias diode (w=1u l=4u at 200 nA) as five or three of its devices in series
.subckt dac_tail5 d g s b
xm1 d g n1 b sg13_lv_nmos w=1u l=4u
xm2 n1 g n2 b sg13_lv_nmos w=1u l=4u
xm3 n2 g n3 b sg13_lv_nmos w=1u l=4u
xm4 n3 g n4 b sg13_lv_nmos w=1u l=4u
xm5 n4 g s b sg13_lv_nmos w=1u l=4u
.ends dac_tail5

.subckt dac_tail3 d g s b
xm1 d g n1 b sg13_lv_nmos w=1u l=4u
xm2 n1 g n2 b sg13_lv_nmos w=1u l=4u
xm3 n2 g s b sg13_lv_nmos w=1u l=4u
.ends dac_tail3

.subckt dac_inv a y vdd vss
xmn y a vss vss sg13_lv_nmos w=0.3u l=0.5u
xmp y a vdd vdd sg13_lv_pmos w=0.3u l=0.5u
.ends dac_inv

.subckt dac in vmid iref ibias code5 code4 code3 code2 code1 code0 round vdd vss

* sense amplifier tails
* The PMOS mirror divides the 69 nA of three stacked devices down to 16 nA. At that ratio its diode and
* the stack add a fifth of the noise power that a one-to-one mirror adds to the tail, and the tail's
* noise reaches the gate line in the integration band (doc/notes/dac-loop-noise.md). The NMOS pair's
* tail is 38 nA, which its loop needs to slew gp at power-up.
xtailn tailn ibias vss vss dac_tail5
xtailp_mirror tailp_bias ibias vss vss dac_tail3
xtailp_diode tailp_bias tailp_bias vdd vdd sg13_lv_pmos w=20u l=16u
xtailp tailp tailp_bias vdd vdd sg13_lv_pmos w=4u l=16u

* NMOS reference, 64 units
* Twice the bits' MSB, with iref at 70.4 nA, so that the noise of the reference path reaches `in` at half
* the power (doc/notes/noise-groups.md).
* Its drain is held at vmid, where the sinks' drains sit, because the long units' current follows Vds by
* 13 to 15 %/V. A drain two Vgs above ground made the LSB 3 to 7 % large and let it drift with
* temperature and supply (doc/notes/dac-drift.md). The pair steers its tail into a 10-unit diode on the
* gate line, so the line's gate current never comes out of iref.
* The diode takes about 70 % of the 16 nA tail, which keeps the pair's transconductance well below the
* diode's and damps the loop. The mid side is twice as wide to match the current densities, so that iref
* sits within 8 mV of vmid at the three corners.
xref iref gn vss vss dac_sink copies=64
xsensen_ref vss iref tailp vdd sg13_lv_pmos w=4u l=8u
xsensen_mid gn vmid tailp vdd sg13_lv_pmos w=8u l=8u
xdiode gn gn vss vss dac_sink copies=10

* start-up pair
* After power-up the tail alone charges gn, while the current into iref runs through the compensation
* resistor and lifts iref far above vmid (0.89 V at slow), where the tracking reference's copy leaves
* saturation. This pair steers another 28 nA into gn while iref sits well above vmid. Its built-in offset
* of about 0.2 V (W/L 2/1 against 0.15/24) keeps the gn side nearly off in operation, and its small gate
* adds little leakage to iref (doc/notes/dac-start-up-track.md).
xboost_tail tailb tailp_bias vdd vdd sg13_lv_pmos w=8u l=16u
xboost_ref vss iref tailb vdd sg13_lv_pmos w=2u l=1u
xboost_mid gn vmid tailb vdd sg13_lv_pmos w=0.15u l=24u

* NMOS loop compensation
* 7.8 Mohm and 5.4 pF here, 10.7 Mohm and 6.3 pF on the PMOS loop, at tt. The rhigh spreads from -32 to
* +33 % over the corners, and its own capacitance (0.16 pF at each end of 3300 um) puts a pole at the
* reference drain, so a longer resistor peaks at slow (doc/notes/dac-loop-peaking.md).
xcompr iref compmid vss rhigh w=0.5u l=2400u
xcompc compmid gn cap_cmim w=60u l=60u

* PMOS reference, 64 units, fed by a 64-unit NMOS leg
* Held at vmid by its own pair for the same reason. The other side's load sits near gp like the
* diode, so that the two drains of the pair see the same voltage.
* The pair's devices are long and narrow, so they run in moderate inversion with two thirds of the
* transconductance of a 2/4 pair in weak inversion, which damps the loop without a larger capacitor.
xleg pref gn vss vss dac_sink copies=64
xpref pref gp vdd vdd dac_source copies=64
xsensep_ref pdump pref tailn vss sg13_lv_nmos w=0.3u l=24u
xsensep_mid gp vmid tailn vss sg13_lv_nmos w=0.3u l=24u
xsensep_load pdump pdump vdd vdd sg13_lv_pmos w=0.25u l=12.5u
xpdiode gp gp vdd vdd dac_source copies=16

* PMOS loop compensation
xcomppr pref compmidp vss rhigh w=0.5u l=3300u
xcomppc compmidp gp cap_cmim w=65u l=65u

* fixed source, 31.5 units
xfix in gp vdd vdd dac_source copies=31
xhalfa halfmid gp vdd vdd dac_source
xhalfb in gp halfmid vdd dac_source

* round half unit, steered to in or vmid
xrounda roundmid gp vdd vdd dac_source
xroundb roundout gp roundmid vdd dac_source
xsrin in round_b roundout vdd sg13_lv_pmos w=0.15u l=0.13u
xsrmid vmid round_buf roundout vdd sg13_lv_pmos w=0.15u l=0.13u

* binary sink array, one device a bit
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
