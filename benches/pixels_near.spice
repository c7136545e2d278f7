* Static detector errors in nA at 27 C for the hold bench, each within 0.1 nA of a decision threshold
* The thresholds of the channel with the tracking reference and the fixed-bias array at tt: a decision at trial
* code c turns where the static error is (c - 32) LSB - 0.17 nA, with an LSB of 1.099 nA, a fit to the
* calibrated residuals of the hold bench's calibration at tt, residual = -24.80 mV/nA x (error + (31.5 - code)
* LSB + 0.17 nA), within 0.04 mV rms. The LSB is 1.7 % above the column bench's (benches/pixels_near.spice),
* whose bench iref loses 0.6 nA in its 1 Gohm source resistance. Pixel n is set to k LSB - 0.17 + d nA:
*   k: -27 -22 -19 -15 -12 -9 -6 -3 -1 2 5 8 12 16 21 25
*   d: +0.05 -0.05 +0.10 -0.10 +0.00 +0.08 -0.08 +0.03 -0.03 +0.06 -0.06 +0.10 -0.10 +0.02 -0.02 +0.00
.param err0 = -29.80
.param err1 = -24.40
.param err2 = -20.96
.param err3 = -16.76
.param err4 = -13.36
.param err5 = -9.98
.param err6 = -6.85
.param err7 = -3.44
.param err8 = -1.30
.param err9 = 2.09
.param err10 = 5.26
.param err11 = 8.72
.param err12 = 12.92
.param err13 = 17.43
.param err14 = 22.89
.param err15 = 27.30
