# Tracking reference drift in mismatch

The rows of `track` are judged on the nominal models. Scratch runs of the `track` bench's deck on the kit's
mismatch models at tt, each sample one draw run at 0, 27 and 70 C, showed the ratio moving by more than the
0.1 % budget. With only the amplifier's devices mismatched (input pair 4/4 um, sinks four units of 0.3/40 um),
ten samples put blind off vbias with a spread of 0.88 % at 27 C, and the ratio moved by up to 0.20 % to 70 C
(0.11 % on average over the samples, taking the larger of the two references).

Cause: the input pair runs in weak inversion and the folding sinks have more gm than the pair, so the sinks'
current mismatch sets most of the offset. Referred to the input it is nVt times the relative mismatch, so it
grows with absolute temperature, by about 14 % from 27 to 70 C.

Fix: the pair is now 8/8 um and each sink has 216 um2 of gate. The same runs give a spread of 0.54 % at blind
and a drift of at most 0.11 % (0.07 % on average).

The blind source and its copy remain. Mismatched alone, ten samples give a spread of 1.1 % in the ratio and a
drift of up to 0.17 % (0.08 % on average). With every device mismatched, twenty samples at tt give a spread of
1.4 % (worst 3.2 %, beyond the 2 % row) and a drift of up to 0.19 %, with 12 of the 40 references over
0.1 %. Ten samples each at slow and fast look the same (spread 1.4 and 1.1 %, drift up to 0.19 %). Larger
sources would cut both, but they add gate capacitance, which needs a larger compensation capacitor and a
slower start, and gate leakage (see the notes on phase margin, start-up and gate leakage).
