Model bench: DAC current into vmid for every code, round off and then on
* CPU time of one run (signoff sim of the model bench): 12 to 18 s a corner.

* supply and mid-scale
vsupply supply 0 {vdd}
rsupply supply vdd 1
vmidsrc midsrc 0 {vmid}
rmid midsrc vmid 1k
cmid vmid 0 10p

* summing node held at vmid through the ammeter
vammeter in vmid 0
cline in 0 1p

* reference current
iref 0 iref 70.4n
rref iref 0 1g
cref iref 0 1p

* bias line, as the CTIA's bias diode sets it
ibias_source 0 ibias 200n
xbias_diode ibias ibias 0 0 sg13_lv_nmos w=1u l=4u

* code counter as in the dac bench, then the same 64 codes again with round on
.param settle = 250u
.param hold = 5u
.csparam settle = {settle}
.csparam hold = {hold}
.csparam sweep_end = {settle + 128*hold}
vcode5 code5src 0 pulse(0 {vdd} {settle + 32*hold} 2n 2n {32*hold - 2n} {64*hold})
vcode4 code4src 0 pulse(0 {vdd} {settle + 16*hold} 2n 2n {16*hold - 2n} {32*hold})
vcode3 code3src 0 pulse(0 {vdd} {settle + 8*hold} 2n 2n {8*hold - 2n} {16*hold})
vcode2 code2src 0 pulse(0 {vdd} {settle + 4*hold} 2n 2n {4*hold - 2n} {8*hold})
vcode1 code1src 0 pulse(0 {vdd} {settle + 2*hold} 2n 2n {2*hold - 2n} {4*hold})
vcode0 code0src 0 pulse(0 {vdd} {settle + hold} 2n 2n {hold - 2n} {2*hold})
vround roundsrc 0 pwl(0 0 {settle + 64*hold} 0 {settle + 64*hold + 2n} {vdd})
rcode5 code5src code5 5k
rcode4 code4src code4 5k
rcode3 code3src code3 5k
rcode2 code2src code2 5k
rcode1 code1src code1 5k
rcode0 code0src code0 5k
rround roundsrc round 5k

xdac in vmid iref ibias code5 code4 code3 code2 code1 code0 round vdd 0 dac

.control
save i(vammeter)
* the dac bench's step limit, which ended its NaN stops at a code edge
tran 0.1u $&sweep_end 0 0.5u

setplot const
let index = 0
let start = 0
let stop = 0
setplot tran1
let current = 0
echo "# index current, index = code + 64*round" > model_dac.txt

* average over the last 2 us of each hold
while index < 128
  let const.stop = settle + (index + 1) * hold - 0.1e-6
  let const.start = stop - 2e-6
  unlet current
  meas tran current avg i(vammeter) from=$&start to=$&stop
  echo "$&index $&current" >> model_dac.txt
  let const.index = index + 1
end
.endc

.end
