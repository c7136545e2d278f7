* Bench supply and references, ramping from zero together (design review R2)
.include supply_ramp.spice

* DAC reference
iref_source 0 iref pwl(0 0 10u 70.4n)
rref iref 0 1g
cref iref 0 1p
