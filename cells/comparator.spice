* StrongARM comparator with SR latch
.subckt comparator inp inn strobe dec vdd vss

* strobe buffer
xmbuf1n track strobe vss vss sg13_lv_nmos w=0.3u l=0.13u
xmbuf1p track strobe vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmbuf2n track_b track vss vss sg13_lv_nmos w=0.3u l=0.13u
xmbuf2p track_b track vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmbuf3n fire_b track_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xmbuf3p fire_b track_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmbuf4n fire fire_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xmbuf4p fire fire_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* input sampling switches
* The gates are let go two inverter delays before the tail turns on, so the
* kickback charge stays on them. inp sees about 0.8 pF at the CTIA output and
* inn 10 pF, and with the gates on the pins the same charge gave 2.5 to 2.7 mV
* of offset (comparator bench, tt, slow and fast).
xmtrackp1 gate_p track inp vss sg13_lv_nmos w=0.3u l=0.13u
xmtrackp2 gate_p track_b inp vdd sg13_lv_pmos w=0.3u l=0.13u
xmtrackn1 gate_n track inn vss sg13_lv_nmos w=0.3u l=0.13u
xmtrackn2 gate_n track_b inn vdd sg13_lv_pmos w=0.3u l=0.13u

* hold capacitors
* They keep the floating gates from following the tail down. Without them a
* latch NMOS mismatch reached the input 2.3 times larger (comparator bench,
* tt, with a 10 mV source added at the gate of xmlatch1n).
* MIM rather than MOS because a thin-oxide gate leaks into the CTIA output
* while tracking. The bottom plate is on the gate, since the model's 55 mohm
* in series with the top plate left the floating gate ill-conditioned and the
* ota bench's operating point failed at slow. Keep signals from under them.
xcholdp vss gate_p cap_cmim w=9u l=9u
xcholdn vss gate_n cap_cmim w=9u l=9u

* input pair, 12 um2 a side in two halves
xminp1 drain_p gate_p tail vss sg13_lv_nmos w=4u l=1.5u
xminp2 drain_p gate_p tail vss sg13_lv_nmos w=4u l=1.5u
xminn1 drain_n gate_n tail vss sg13_lv_nmos w=4u l=1.5u
xminn2 drain_n gate_n tail vss sg13_lv_nmos w=4u l=1.5u

* tail
* Strong enough that the latch has decided about 2 ns after fire rises.
xmtail tail fire vss vss sg13_lv_nmos w=0.5u l=1u

* cross-coupled pair, outn falls when inp is higher
xmlatch1n outn outp drain_p vss sg13_lv_nmos w=2u l=1u
xmlatch2n outp outn drain_n vss sg13_lv_nmos w=2u l=1u
xmlatch1p outn outp vdd vdd sg13_lv_pmos w=1u l=0.5u
xmlatch2p outp outn vdd vdd sg13_lv_pmos w=1u l=0.5u

* precharge
xmpre1 drain_p fire vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmpre2 drain_n fire vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmpre3 outn fire vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmpre4 outp fire vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* output buffers
* outn and outp each see one equal inverter. A NAND input loads its driver
* according to the stored state, and on outn and outp directly it moved the
* threshold by 0.3 to 0.7 mV (comparator bench, tt, slow and fast).
xmset1n set outn vss vss sg13_lv_nmos w=0.3u l=0.13u
xmset1p set outn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmset2n set_b set vss vss sg13_lv_nmos w=0.3u l=0.13u
xmset2p set_b set vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmclear1n clear outp vss vss sg13_lv_nmos w=0.3u l=0.13u
xmclear1p clear outp vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmclear2n clear_b clear vss vss sg13_lv_nmos w=0.3u l=0.13u
xmclear2p clear_b clear vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* NAND SR latch
xmstate1 state set_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmstate2 state state_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmstate3 state set_b state_mid vss sg13_lv_nmos w=0.3u l=0.13u
xmstate4 state_mid state_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xmstate5 state_b clear_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmstate6 state_b state vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmstate7 state_b clear_b state_b_mid vss sg13_lv_nmos w=0.3u l=0.13u
xmstate8 state_b_mid state vss vss sg13_lv_nmos w=0.3u l=0.13u

* output driver
xmdecn dec state_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xmdecp dec state_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends
