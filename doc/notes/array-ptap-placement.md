# Substrate tie placement in the array tile

The first tile put a ptap1 of 0.78 by 0.36 um on the VSS rail under the inverters. DRC gave pSD.j (pSD at least
0.30 um from an NMOS gate) at every tile, because the tie's pSD came within 0.24 um of the pull-down gates above it.
A narrower tie between the pass gate and the read stack cleared the gates but broke pSD.k (pSD area at least
0.25 um2) with 0.19 um2.

Fix: the ptap1 (0.58 by 0.36 um) sits on the rail between the tile's read access gate and the next tile's pass gate,
the one gap of 1.24 um between gates. Its pSD is 0.64 by 0.42 um and lies exactly 0.30 um from both gates. The tie
reaches past the tile's right edge, so the last column of each half puts it into the channel or the margin.
