Integrator output noise over one integration, at both end codes, DAC reference from the bench
* CPU time of one run (signoff sim, 2026-12-21): about 8 s at tt.
.include ../cells/column.spice

iref_source 0 iref 70.4n
rref iref 0 1g
cref iref 0 1p

.include noise_channel.spice
.end
