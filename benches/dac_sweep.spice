* DAC code sweep into vmid: supply, summing-node ammeter, code counter and the sweep itself

* supply and mid-scale
vsupply supply 0 {vdd}
rsupply supply vdd 1
vmidsrc midsrc 0 {vmid}
rmid midsrc vmid 1k
cmid vmid 0 10p

* summing node held at vmid through the ammeter
vammeter in vmid 0
cline in 0 1p

* code counter, one code per hold after a settle interval
* The sweep is a slow transient instead of one op per code. Operating points of
* this cell cost 5 to 20 CPU seconds each and landed up to 0.2 nA apart with the
* solver path in scratch runs at tt, while a held code settles within 0.3 us
* here at tt. The settle interval covers the bias lines' drift away from the
* initial operating point.
.param settle = 250u
.param hold = 5u
.csparam settle = {settle}
.csparam hold = {hold}
.csparam sweep_end = {settle + 64*hold}
vcode5 code5src 0 pulse(0 {vdd} {settle + 32*hold} 2n 2n {32*hold - 2n} {64*hold})
vcode4 code4src 0 pulse(0 {vdd} {settle + 16*hold} 2n 2n {16*hold - 2n} {32*hold})
vcode3 code3src 0 pulse(0 {vdd} {settle + 8*hold} 2n 2n {8*hold - 2n} {16*hold})
vcode2 code2src 0 pulse(0 {vdd} {settle + 4*hold} 2n 2n {4*hold - 2n} {8*hold})
vcode1 code1src 0 pulse(0 {vdd} {settle + 2*hold} 2n 2n {2*hold - 2n} {4*hold})
vcode0 code0src 0 pulse(0 {vdd} {settle + hold} 2n 2n {hold - 2n} {2*hold})
vround roundsrc 0 0
rcode5 code5src code5 5k
rcode4 code4src code4 5k
rcode3 code3src code3 5k
rcode2 code2src code2 5k
rcode1 code1src code1 5k
rcode0 code0src code0 5k
rround roundsrc round 5k

xdac in vmid iref ibias code5 code4 code3 code2 code1 code0 round vdd 0 dac

.control
save i(vammeter) i(vsupply)
* With a 1 us step limit this bench stopped on NaN at a code edge at slow and
* fast, so the step is held to 0.5 us.
tran 0.1u $&sweep_end 0 0.5u

* loop counters live in the const plot
setplot const
let code = 0
let start = 0
let stop = 0
setplot tran1
let current = 0
let supplied = 0
echo "# code current" > dac_sweep.txt

* average over the last 2 us of each hold
while code < 64
  let const.stop = settle + (code + 1) * hold - 0.1e-6
  let const.start = stop - 2e-6
  unlet current
  meas tran current avg i(vammeter) from=$&start to=$&stop
  echo "$&code $&current" >> dac_sweep.txt
  if code = 32
    unlet supplied
    meas tran supplied avg i(vsupply) from=$&start to=$&stop
    let supplied_na = -supplied * 1e9
    echo "i_supply_na = $&supplied_na"
  end
  let const.code = code + 1
end
.endc

