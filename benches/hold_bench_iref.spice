* DAC reference of the hold benches without the tracking reference: the bench's fixed 70.4 nA, as in the
* channel benches, for the record of what the tracking reference buys
iref_source 0 iref pwl(0 0 10u 70.4n)
rref iref 0 1g
cref iref 0 1p
