* Bolometer array bench model: one column line, 16 detectors and a blind reference

* pair and thermal parameters
.param t0 = 27
.param alpha = -0.002
.param rref0 = 200k
.param ib = 1u
.param cth = 1n
.param gth = 100n
.param eta = 0.8
.param tau_th = {cth/gth}
.param t_slot = 130u
.param t_frame = {16*t_slot}

* One detector. With fixed = 0 the bench holds the reference current at ib at any substrate temperature
* (temper), so the bias is vb = ib*rref(temper) and the detector gives vb/rdet(temper + dt). With fixed = 1
* both are biased from the fixed vb = ib*rref0, as in the shutterless mode, so each error scales with
* rref0/rref(temper).
.subckt bolometer line row3 row2 row1 row0 row_en err=0 index=0 t_scan=1025u warm=1 pir=0 vlogic=1.2 fixed=0
.param b3 = {floor(index/8)}
.param b2 = {floor(index/4) - 2*floor(index/8)}
.param b1 = {floor(index/2) - 2*floor(index/4)}
.param b0 = {index - 2*floor(index/2)}
.param rdet0 = {rref0/(1 + err*1n/ib)}
.param pbias = {ib*ib*rref0*rref0/rdet0}

* Periodic steady state at the start of a frame, heated in slot index of every frame, or the substrate
* temperature for a cold start (warm = 0).
.param peak = {pbias/gth*(1 - exp(-t_slot/tau_th))/(1 - exp(-t_frame/tau_th))}
.param dt_scan = {peak*exp(-(t_frame - (index + 1)*t_slot)/tau_th)}
.param dt_zero = {warm*dt_scan*exp(t_scan/tau_th)}

* row select, soft so that the solver sees no step
bselect select 0 v = {1/(1 + exp(-(v(row_en) - vlogic/2)/0.02))
+ * (b3 > 0.5 ? 1/(1 + exp(-(v(row3) - vlogic/2)/0.02)) : 1/(1 + exp((v(row3) - vlogic/2)/0.02)))
+ * (b2 > 0.5 ? 1/(1 + exp(-(v(row2) - vlogic/2)/0.02)) : 1/(1 + exp((v(row2) - vlogic/2)/0.02)))
+ * (b1 > 0.5 ? 1/(1 + exp(-(v(row1) - vlogic/2)/0.02)) : 1/(1 + exp((v(row1) - vlogic/2)/0.02)))
+ * (b0 > 0.5 ? 1/(1 + exp(-(v(row0) - vlogic/2)/0.02)) : 1/(1 + exp((v(row0) - vlogic/2)/0.02)))}

* bias voltage
bbias vb 0 v = {ib*rref0*(fixed > 0.5 ? 1 : 1 + alpha*(temper - t0))}

* temperature rise: the heating response from zero plus the free decay of the starting state
* Under the fixed bias the starting state scales with the heating power, vb**2/rdet(temper).
bheat 0 rise i = {eta*pir + v(select)*v(vb)**2 / (rdet0*(1 + alpha*(temper + v(dt) - t0)))}
crise rise 0 {cth}
rrise rise 0 {1/gth} noisy=0
bdt dt 0 v = {v(rise) + dt_zero*exp(-time/tau_th)*(fixed > 0.5 ? 1/(1 + alpha*(temper - t0)) : 1)}

* detector minus reference current into the line
bline 0 line i = {v(select)*v(vb)*(1/(rdet0*(1 + alpha*(temper + v(dt) - t0))) - 1/(rref0*(1 + alpha*(temper - t0))))}
.ends

.subckt bolometer_array in vmid row3 row2 row1 row0 row_en t_scan=1025u warm=1 vlogic=1.2 fixed=0
* injection devices and column bus
rline in vmid 100meg noisy=0
cline in 0 1p

xdet0 in row3 row2 row1 row0 row_en bolometer err={err0} index=0 t_scan={t_scan} warm={warm} vlogic={vlogic} fixed={fixed}
xdet1 in row3 row2 row1 row0 row_en bolometer err={err1} index=1 t_scan={t_scan} warm={warm} vlogic={vlogic} fixed={fixed}
xdet2 in row3 row2 row1 row0 row_en bolometer err={err2} index=2 t_scan={t_scan} warm={warm} vlogic={vlogic} fixed={fixed}
xdet3 in row3 row2 row1 row0 row_en bolometer err={err3} index=3 t_scan={t_scan} warm={warm} vlogic={vlogic} fixed={fixed}
xdet4 in row3 row2 row1 row0 row_en bolometer err={err4} index=4 t_scan={t_scan} warm={warm} vlogic={vlogic} fixed={fixed}
xdet5 in row3 row2 row1 row0 row_en bolometer err={err5} index=5 t_scan={t_scan} warm={warm} vlogic={vlogic} fixed={fixed}
xdet6 in row3 row2 row1 row0 row_en bolometer err={err6} index=6 t_scan={t_scan} warm={warm} vlogic={vlogic} fixed={fixed}
xdet7 in row3 row2 row1 row0 row_en bolometer err={err7} index=7 t_scan={t_scan} warm={warm} vlogic={vlogic} fixed={fixed}
xdet8 in row3 row2 row1 row0 row_en bolometer err={err8} index=8 t_scan={t_scan} warm={warm} vlogic={vlogic} fixed={fixed}
xdet9 in row3 row2 row1 row0 row_en bolometer err={err9} index=9 t_scan={t_scan} warm={warm} vlogic={vlogic} fixed={fixed}
xdet10 in row3 row2 row1 row0 row_en bolometer err={err10} index=10 t_scan={t_scan} warm={warm} vlogic={vlogic} fixed={fixed}
xdet11 in row3 row2 row1 row0 row_en bolometer err={err11} index=11 t_scan={t_scan} warm={warm} vlogic={vlogic} fixed={fixed}
xdet12 in row3 row2 row1 row0 row_en bolometer err={err12} index=12 t_scan={t_scan} warm={warm} vlogic={vlogic} fixed={fixed}
xdet13 in row3 row2 row1 row0 row_en bolometer err={err13} index=13 t_scan={t_scan} warm={warm} vlogic={vlogic} fixed={fixed}
xdet14 in row3 row2 row1 row0 row_en bolometer err={err14} index=14 t_scan={t_scan} warm={warm} vlogic={vlogic} fixed={fixed}
xdet15 in row3 row2 row1 row0 row_en bolometer err={err15} index=15 t_scan={t_scan} warm={warm} vlogic={vlogic} fixed={fixed}
.ends
