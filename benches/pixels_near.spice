* Static detector errors in nA, each within 0.1 nA of a decision threshold at tt
* A search decision at trial code c turns where the applied error is (c - 32) LSB + 0.92 nA. The LSB
* (1.130 nA) and the 0.92 nA (the DAC's mid-point error and the CTIA's pedestal) are a fit to the
* calibrated residuals of the column bench at tt, residual = -25 mV/nA x (error + (31.5 - code) LSB
* - 0.92 nA), which both pixel sets obey within 0.01 nA. Pixel n is set to k LSB + 0.92 + d - 0.25 nA,
* so that with about 0.25 nA of self-heating it lies d from the threshold of trial code 32 + k:
*   k: -27 -22 -19 -15 -12 -9 -6 -3 -1 2 5 8 12 16 21 25
*   d: +0.05 -0.05 +0.10 -0.10 +0.00 +0.08 -0.08 +0.03 -0.03 +0.06 -0.06 +0.10 -0.10 +0.02 -0.02 +0.00
.param err0 = -29.79
.param err1 = -24.24
.param err2 = -20.70
.param err3 = -16.38
.param err4 = -12.89
.param err5 = -9.42
.param err6 = -6.19
.param err7 = -2.69
.param err8 = -0.49
.param err9 = 2.99
.param err10 = 6.26
.param err11 = 9.81
.param err12 = 14.13
.param err13 = 18.77
.param err14 = 24.38
.param err15 = 28.92
