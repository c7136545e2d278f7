* Time-step guard around the comparator's decisions

* Ten delayed copies of the strobe drive dac_bridges into dummy loads, so that each strobe edge is
* followed by a breakpoint every 0.5 ns for 10 ns. The latch regenerates and resets within that
* window, and ngspice's steps stay below 0.5 ns there. With longer steps a Newton iterate of the kit's
* PSP model (no voltage limiting through OSDI) could run to tens of volts and return NaN, from which
* every retry restarts, and the run stopped on 'timestep too small' (doc/notes/column-slow-stall.md).
.subckt strobe_steps edge
adelay1 edge mark1 step_delay
adelay2 mark1 mark2 step_delay
adelay3 mark2 mark3 step_delay
adelay4 mark3 mark4 step_delay
adelay5 mark4 mark5 step_delay
adelay6 mark5 mark6 step_delay
adelay7 mark6 mark7 step_delay
adelay8 mark7 mark8 step_delay
adelay9 mark8 mark9 step_delay
adelay10 mark9 mark10 step_delay
.model step_delay d_buffer rise_delay=1n fall_delay=1n
amark [mark1 mark2 mark3 mark4 mark5 mark6 mark7 mark8 mark9 mark10]
+ [level1 level2 level3 level4 level5 level6 level7 level8 level9 level10] step_mark
.model step_mark dac_bridge out_low=0 out_high=1 t_rise=0.5n t_fall=0.5n
rlevel1 level1 0 1meg
rlevel2 level2 0 1meg
rlevel3 level3 0 1meg
rlevel4 level4 0 1meg
rlevel5 level5 0 1meg
rlevel6 level6 0 1meg
rlevel7 level7 0 1meg
rlevel8 level8 0 1meg
rlevel9 level9 0 1meg
rlevel10 level10 0 1meg
.ends
