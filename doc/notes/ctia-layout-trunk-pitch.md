# CTIA layout: Metal3 trunks too close for their vias

The first drawn CTIA failed DRC with 13 errors of M3.b (Metal3 space 0.21 um) in `signoff run signoff/ctia.toml --only drc,lvs`, with LVS already matching. The bias trunks beside the bias column had been laid out on a 0.45 um pitch, and the `inp` and `inn` trunks left of the input quad 0.4 um apart. That pitch clears two 0.2 um wires, but every trunk also carries the kit via stack's Metal3 pads, which are 0.29 um wide, so a pad faced its neighbour at 0.205 um or less.

The trunks now sit on a 0.5 um pitch (pbias_low, pcascode, nfeed, ncascode and pbias at x = 6.0 to 8.0 um) and the `inp` trunk moved to x = 15.4 um, 0.5 um from the `inn` trunk. The same run then reported zero DRC errors and an LVS match.
