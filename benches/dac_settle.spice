* DAC settling after power-up at both end codes: the time after which the trim stays within 0.1 nA of its
* settled value, with the supply, vmid, the bias and the deck's reference ramping from zero

.param allbits = 0

* the CTIA's bias diode on the bias line
xbias_diode ibias ibias 0 0 sg13_lv_nmos w=1u l=4u

* summing node held at vmid through the ammeter
vammeter in vmid 0
cline in 0 1p

* end code, round off
vcode code_source 0 pwl(0 0 10u {allbits*vdd})
rcode5 code_source code5 5k
rcode4 code_source code4 5k
rcode3 code_source code3 5k
rcode2 code_source code2 5k
rcode1 code_source code1 5k
rcode0 code_source code0 5k
rround round 0 5k

xdac in vmid iref ibias code5 code4 code3 code2 code1 code0 round vdd 0 dac

* 0.1 nA is 2.5 mV at the CTIA's output, the dac_start row's limit
.control
* results live in the const plot, across both transients
setplot const
let settle_code0_us = 0
let settle_code63_us = 0
let settle_us = 0

save i(vammeter)
tran 1u 4m 0 1u
meas tran final_code0 avg i(vammeter) from=3.8m to=4m
let deviation = abs(i(vammeter) - final_code0)
meas tran settle_code0 when deviation=1e-10 cross=last
let const.settle_code0_us = settle_code0*1e6

alterparam allbits = 1
reset
tran 1u 4m 0 1u
meas tran final_code63 avg i(vammeter) from=3.8m to=4m
let deviation = abs(i(vammeter) - final_code63)
meas tran settle_code63 when deviation=1e-10 cross=last
let const.settle_code63_us = settle_code63*1e6

setplot const
let settle_us = settle_code0_us
if settle_code63_us > settle_us
  let settle_us = settle_code63_us
end
echo settle_code0_us = $&settle_code0_us
echo settle_code63_us = $&settle_code63_us
echo settle_us = $&settle_us
.endc
