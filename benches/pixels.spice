* Static detector errors I_det - I_ref in nA, self-heating excluded
* Self-heating adds about +0.25 nA, so the applied errors span -30.0 to +30.0 nA.
* Pixels 6, 7, 8 and 9 land on decision thresholds for an LSB of 1.1 nA.
.param err0 = -30.25
.param err1 = -26.10
.param err2 = -21.70
.param err3 = -17.85
.param err4 = -13.45
.param err5 = -9.05
.param err6 = -5.75
.param err7 = -2.45
.param err8 = -0.25
.param err9 = 3.05
.param err10 = 7.45
.param err11 = 11.30
.param err12 = 15.15
.param err13 = 19.55
.param err14 = 24.75
.param err15 = 29.75
