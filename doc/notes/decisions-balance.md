# Decisions bench sweep off its threshold at fast

The first `decisions` bench stepped out - vmid from -6 to +6 mV assuming that code 32 with `round` leaves no
net current at `in`. At fast every one of the 121 decisions came out the same, and the bench's script stopped
with 'every decision is the same' (signoff sim of the decisions bench at fast, extracted core). The DAC's
mid-point error at fast is about -3.5 nA (dac bench: -40.6 and +33.5 nA at the end codes), which puts the
balance point about 9 mV above vmid. The deck now runs one slot first, reads out - vmid at its strobe, and
centres the sweep there with `alterparam`. The balance points found were 3.0, 0.9 and 9.4 mV at tt, slow and
fast, and the crossed corners gave -0.4 to 8.7 mV.
