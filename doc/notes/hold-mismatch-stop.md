# Hold bench stops after the supply ramp

## Symptom

On commit dfb74fc, `signoff sim signoff/column.toml hold --corner fast --samples 2` stopped in sample 1's
calibration at 11.3 us on 'timestep too small', with vmid named in trouble. We took sample 1's calibration deck
and header from a run of the same command on 5bba1b5, put back the DAC and tracking reference of dfb74fc, and ran
it with `ngspice -b` to 50 us. It stopped at 11.294 us in the same way, and with `set ngdebug` ngspice reported
'non-convergence, node vmid is nan' before it gave up.

On 5bba1b5 (DAC reference doubled), `signoff sim signoff/column.toml hold --corner fast --samples 2 -j 1`
completed every run. The scratch runs further down show that the stop had only moved to other draws.

| Run | calibrated_ok | residual_mv |
|---|---|---|
| fast, nominal | 16 | 16.926 |
| fast, sample 1 | 16 | 12.292 |
| fast, sample 2 | 16 | 9.318 |

## Cause

During power-up the CTIA is held in reset, so in and out are shorted and the OTA follows vmid. Its bias comes up
late in the supply ramp, and when the ramp ends at 10 us out is still 0.3 to 0.5 V below vmid and the OTA is
slewing. The vmid half of the input pair takes the whole tail, fold_mirror falls to about 0.47 V, the mirror
side's PMOS cascode (xmc1) is cut off, and the output mirror (xmn1, xmc3) carries no current, with its gate
(`mirror`) at about 0.07 V. Out rises at about 0.2 V/us. When it is a few tens of mV from vmid the pair
rebalances, fold_mirror returns to 1.18 V within about 0.2 us, and the mirror turns on.

After the ramp's last breakpoint the steps grow again. In the stopped runs the steps before the stop were 65 to
320 ns long, enough to span that turn-on. We compiled the kit's PSP Verilog-A with openvaf into a scratch copy
that prints the terminal voltages of every device outside −0.15 to 1.45 V, as in `column-slow-stall.md`, and ran
the dfb74fc deck with it. It stopped at the same 11.294 us (the probed build is not exactly the kit's, and it ran
the stopped tt 0 C deck of seed 7 through). In the failing step the first Newton iterate puts fold_mirror at
1.59 V (from 0.47 V). The second puts mirror at 1.89 V, and the third puts the mirror's drain (`sink_mirror`) at
−32.4 V. These are devices X51, X26 and X8 of the extracted CTIA (xmc1, xmn1 and xmc3 of `cells/ota.spice`). The
iterates then spread through the channel to tens of volts and NaN. The kit's MOS models reach ngspice through OSDI
without voltage limiting, so nothing holds back an iterate taken from a device at zero current, and every shorter
retry restarts from the NaN. Note that vmid is the gate of the pair's half on fold_mirror, which is why ngspice
names it.

The stop is numerical. The runs that complete show a normal slew and settling, and the first six stopped runs
each ran through once breakpoints every 100, 50, 20 or 10 ns were added after the ramp, with the mirror turning
on within 0.02 us of the same time whatever the spacing. A first try used a pulse of zero width, which ngspice
takes as lasting the whole run, so it set no breakpoints. The stopped runs still ran through with it, because any
change to the sequence of steps moves the stop.

The stop shows up in the hold bench because the tracking reference's bias sink and folding sinks hang 444 um² of
long NMOS gate on `ibias`, which the bench feeds with a current ramping from zero. The line charges later, the
OTA starts about 2 us later, and it leaves slew well after the ramp. In scratch runs at tt and slow (nominal and
seeds 1 to 5) the mirror turned on at 9.31 to 10.51 us when the tracking reference's `ibias` pin was driven from
a voltage copy of `ibias` (a scratch VCVS), at 9.31 to 10.50 us with the bench's iref in place of the tracking
reference, and at 11.74 to 12.88 us with the bench as it is. In the column bench the turn-on comes during the
ramp or just after it, where the steps are still short. Neither cell is at fault, since the later start costs
about 2 us of the 960 us settle interval.

Scratch power-ups of the calibration deck to 50 us (`ngspice -b`, this commit's cells unless noted). Seed 0 is
the nominal run, and the turn-on is when `mirror` first exceeds 0.15 V.

| Deck | Runs | Stopped | Mirror turn-on |
|---|---|---|---|
| hold, dfb74fc's DAC and tracking reference, fast 27 C, seeds 0 to 20 | 21 | 2 (seeds 1 and 9, at 11.29 and 11.21 us) | – |
| hold, tt, slow and fast at 0, 27 and 70 C, seeds 0 to 30 | 279 | 5 (fast 0 C seed 25, tt 0 C seeds 7, 22 and 24, slow 0 C seed 13, at 11.12 to 12.98 us) | 10.43 to 13.24 us |
| column, tt 27 C, slow 0 C and fast 70 C, seeds 0 to 30 | 93 | 0 | 8.10 to 10.86 us |
| hold with the fix, as the second row | 279 | 0 | 10.42 to 13.24 us |

## Fix

`benches/supply_ramp.spice` now has a pulse source on a dummy load that puts a breakpoint every 20 ns from 10 to
16 us. Every step there is then about 10 ns or less (10.3 ns at most in 28 of the runs with the fix above), a
sixth of the shortest step that failed, and the window ends 2.8 us after the latest turn-on seen. Every bench
that ramps the supply gets the guard, because the column bench's turn-on also falls after the ramp at slow. It
adds about 1300 time points to each run from power-up. A scratch run to 50 us at tt took 21.9 s of CPU against
8.2 s without the guard, on a machine shared with other runs, which is a few percent of a hold run.

## Runs after the fix

`make hold-mismatch JOBS=2` (`signoff sim signoff/column.toml hold --corner fast --samples 4 -j 2`) completed
every run in about 36 minutes, recorded in `doc/runs/hold-mismatch.txt`. The nominal run and samples 1 and 2
agree with the runs of 5bba1b5 without the guard to within 0.001 mV.

| Run | calibrated_ok | calibrated_mv | residual_mv (70 C) |
|---|---|---|---|
| fast, nominal | 16 | 15.057 | 16.926 |
| fast, sample 1 | 16 | 8.915 | 12.293 |
| fast, sample 2 | 16 | 9.713 | 9.319 |
| fast, sample 3 | 16 | 17.293 | 19.096 |
| fast, sample 4 | 16 | 14.842 | 18.604 |

The guard reaches the other channel benches too. `signoff sim signoff/column.toml column --corner slow -j 1`
gave 11.88028 mV, 6 frames and 16 pixels with it, against 11.88024 mV on a copy of 5bba1b5 without it, and 93
scratch power-ups of the column deck (the corners and seeds of the table above) all ran to 50 us with it.
