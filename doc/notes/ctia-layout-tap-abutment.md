# CTIA layout: substrate tap row against a flipped neighbour

The CTIA passed signoff's DRC alone, but two of its rules failed once the cell was abutted. We ran the kit's KLayout decks (main and maximal, one thread, as signoff runs them) on a scratch GDS that placed the cell with a copy to its right, a copy mirrored left to left, and copies flipped above and below, so that the vdd and vss rails were shared. Where two vss rails met, the ptap1 rows under them were 0.2 um apart in Activ (Act.b, 0.21 um) and 0.14 um apart in pSD (pSD.b, 0.31 um). The tap's Activ started 0.1 um above the outline and its pSD 0.07 um above it.

The tap row now starts 0.2 um above the outline, still inside the 1.2 um Metal1 rail, and the same scratch run reports no error in either deck. The vdd side needs no margin because the NWell and the tap's nBuLay are drawn up to the outline, so that those of a flipped neighbour merge with them.
