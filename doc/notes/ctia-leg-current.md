# OTA gain and the cascode leg current

The first sizing used cascode legs of 0.4 uA next to a 0.8 uA tail. With the tail already cascoded it gave
65.9, 67.2 and 63.7 dB at tt, slow and fast in scratch runs of the CTIA bench, well short of the 80 dB that a
folded cascode with L ≥ 1 um is usually credited with. The NMOS side of the output sets Rout here. A scratch
servo deck at tt gave an NMOS gm·ro of only 30 to 57 at 0.4 uA for L from 2 to 8 um, and none of the sizes
tried reached more than about 10 Mohm of ro at that current. That side's Rout falls as 1/I², so we lowered
the legs to about 0.24 uA (folding sources 0.64 uA, tail 0.81 uA at tt) and cascoded the `pbias` sink like
the tail, which holds the legs between 0.21 and 0.27 uA over the corners. The folding sources are now below
the tail current, so a folding node collapses while the pair is fully switched. Scratch reset transients at
all three corners show that it recovers within 1 us. The ota bench
(`signoff sim signoff/column.toml ota --corner tt`) now gives 68.6 dB at tt and 70.4 dB at slow.
