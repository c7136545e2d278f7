* Column clock and reset of the channel benches

* The clock reaches only the controller, so its edges are 1 us long. Each sharp edge would restart the
* analog timestep and double the run time.
* A long idle run may hold the clock low after n_early clocks for t_pause, a multiple of 10 us, because
* every clock edge costs analog time steps and the idle controller holds its outputs.
.param n_early = 10
.param t_pause = 0

vclock clk clk_late pulse(0 {vddd} 4.5u 1u 1u 4u 10u {n_early})
vclock_late clk_late 0 pulse(0 {vddd} {4.5u + n_early*10u + t_pause} 1u 1u 4u 10u)
vrst rst_n 0 pwl(0 0 20u 0 20.002u {vddd})
