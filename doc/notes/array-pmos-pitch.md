# Pull-up spacing in the array tile

The first tile placed each pull-up straight above its pull-down, 1.02 um apart, as the nmos PCells are. DRC gave
Act.b (Activ space 0.21 um) at every tile: the pmos PCell of 0.15 um width is 0.87 um wide (its contact ends are
0.30 um), against 0.81 um for the nmos, so the two pull-ups came 0.15 um apart.

Fix: the right inverter and everything to its right moved 0.06 um, and the tile grew from 6.65 to 6.71 um.
