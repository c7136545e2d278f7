* Static detector errors in nA, each within 0.1 nA of a decision threshold at tt
* A search decision at trial code c turns where the static error is (c - 32) LSB - 0.18 nA. The LSB
* (1.080 nA) and the -0.18 nA (the DAC's mid-point error, the CTIA's pedestal and about 0.25 nA of
* self-heating) are a fit to the calibrated residuals of the column bench at tt, residual = -24.75 mV/nA x
* (error + (31.5 - code) LSB + 0.18 nA), which the main pixel set obeys within 0.03 mV rms. Pixel n is set
* to k LSB - 0.18 + d nA, so that it lies d from the threshold of trial code 32 + k:
*   k: -27 -22 -19 -15 -12 -9 -6 -3 -1 2 5 8 12 16 21 25
*   d: +0.05 -0.05 +0.10 -0.10 +0.00 +0.08 -0.08 +0.03 -0.03 +0.06 -0.06 +0.10 -0.10 +0.02 -0.02 +0.00
.param err0 = -29.30
.param err1 = -24.00
.param err2 = -20.61
.param err3 = -16.49
.param err4 = -13.15
.param err5 = -9.82
.param err6 = -6.74
.param err7 = -3.39
.param err8 = -1.29
.param err9 = 2.04
.param err10 = 5.16
.param err11 = 8.56
.param err12 = 12.68
.param err13 = 17.13
.param err14 = 22.49
.param err15 = 26.83
