# Comparator layout: NWell notch against a flipped neighbour

The comparator has three NWell regions, one along each side edge for the flank PMOS and a band under the vdd rail for the latch PMOS, and they join under the ntap row. The flank wells and the band were drawn up to the outline, but between them only the ntap's own well (0.24 um beyond its Activ) covered the top edge, so the well stopped 0.1 um short of the outline there. In the scratch DRC of copies abutted on all four sides, the copy flipped above turned the two notches into 0.2 um gaps, and the kit's main deck reported four errors of NW.b (0.62 um). The cell alone passed.

The NWell now covers the full width from 1.58 um below the top edge, like the nBuLay. The same scratch runs (a copy on each side edge mirrored and unmirrored, copies flipped above and below, and the CTIA to the left with bottoms aligned, each through the main deck in both modes and the maximal deck, on one thread) report no error.
