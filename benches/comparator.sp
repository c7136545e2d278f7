StrongARM comparator input offset by binary search
* CPU time of one run (signoff sim, 2026-12-21): about 11 s a mismatch sample at tt.

* supply
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1

* CTIA output driving inp
* The OTA does not respond within a decision, so inp then sees Cint in series
* with the column line. The 20 kohm stands for the closed-loop output resistance.
vout out_src 0 {vmid}
rout out_src inp 20k
cint inp sum 4p
csum sum 0 1p
vsum sum_ref 0 {vmid}
rsum sum sum_ref 100meg noisy=0
cwire inp 0 20f

* mid-scale reference driving inn
vmid vmid_src 0 {vmid}
rmid vmid_src inn 1k
cmid inn 0 10p

* strobe from the controller buffer
vstrobe strobe_src 0 pulse(0 {vdd} 10n 2n 2n 1u 2u)
rstrobe strobe_src strobe 5k

xdut inp inn strobe dec vdd 0 comparator
cdec dec 0 5f

.control
set num_threads=1
* trtol=1 holds the truncation error to the step. With the default of 7, 2 of 50 mismatch runs at tt
* stalled on 'timestep too small' at vdd during a decision (samples 3 and 15), and a scratch deck of the
* column's settings (1 us steps, reltol 1e-3) returned wrong decisions for inputs of up to 3 mV.
option noinit trtol=1

* Each trial holds inp - inn at the midpoint with the common mode at vmid,
* fires one strobe edge and reads dec once the latch has settled.
op
let common = v(vmid_src)
set common = "$&common"
set low = -0.04
set high = 0.04
set failures = 0
repeat 10
  let trial = ($low + $high) / 2
  alter vout dc = $common + trial / 2
  alter vmid dc = $common - trial / 2
  set trial = "$&trial"

  * The step is held to 0.2 ns. With 1 ns steps, 1 to 5 of 50 mismatch runs
  * at each corner stalled on 'timestep too small' where the buffers and the
  * SR latch switch.
  tran 0.2n 100n
  let last = length(v(dec)) - 1
  let level = v(dec)[last] / v(vdd)[last]
  let split = (v(xdut.outp)[last] - v(xdut.outn)[last]) / v(vdd)[last]
  if level > 0.9 & split > 0.5
    set high = $trial
  else
    if level < 0.1 & split < -0.5
      set low = $trial
    else
      let failures = $failures + 1
      set failures = "$&failures"
    end
  end
  destroy all
end

if $failures > 0
  echo undecided trials: $failures
  quit 1
end
let offset = ($low + $high) / 2 * 1000
echo offset_mv = $&offset
.endc
.end
