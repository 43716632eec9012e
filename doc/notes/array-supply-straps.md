# Supply straps at the array edges

The VSS and VDDA straps on Metal2 at the edges and in the channel were first drawn 0.20 um apart. DRC gave M2.b
(Metal2 space 0.21 um) at each pair. Fix: the VDDA strap moved 0.05 um away, for 0.25 um.
