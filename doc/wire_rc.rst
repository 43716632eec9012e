Array wire RC
=============

Before the array was drawn, every wordline and bitline of the schematic array carried a distributed RC estimated from
the kit's metal stack. The array is now drawn (``scripts/array_layout.py``) and every macro run simulates its
capacitance-only extraction, so the estimate survives only as the table ``SECTIONS`` at the top of
``scripts/gen_array.py``, which now writes the plain array (cells and nets) that LVS matches. This page gives the
estimate, how it was made, and its ratio to the drawn and extracted array for every line.

Cell pitch and layers
---------------------

We assume a cell 3.4 um wide (along the wordlines) and 1.6 um high (along the bitlines). Across the width the cell
holds the two storage NMOS actives, the read stack active and the PMOS pair in its n-well. The n-well rules (enclosure
of P+ active and space to N+ active, 0.31 um each) take 1.24 um of the width before any device is drawn, which is why
the cell is wider than a 6T cell with its read port added. The height is two contacted gate pitches with room for the
wordline vias.

.. list-table::
   :header-rows: 1

   * - Lines
     - Direction
     - Layer
     - Tracks a cell
     - Width (um)
     - Space (um)
   * - WBL, WBLB, RBL
     - vertical
     - Metal2
     - 5 (WBL, VSS, RBL, VDDA, WBLB) at 0.68 um pitch
     - 0.20
     - 0.48
   * - WWL, RWL
     - horizontal
     - Metal3
     - 2 at 0.80 um pitch
     - 0.20
     - 0.60

The Metal3 line is the wordline strap. It meets each cell's gate through one via stack, so the poly runs only inside
the cell. A wider strap buys nothing here, because the wire's Elmore delay is well under a picosecond.

The write bitline ports are at the row 15 end, next to the write columns, and the read bitline ports at the row 0
end, next to the read columns. Each wordline is fed at the centre of its row, between columns 7 and 8, and runs
eight cells out to each side.

Netlist
-------

The estimated netlist had one pi section per cell pitch: a plain resistor along the line, with half the section's
``cparasitic`` capacitance to VSS at each end. The extraction is capacitance only, so every line is one node in the
macro runs. A bench with the macro instance ``xdut`` probes a wordline at its row driver as ``v(xdut.wwl3)`` and the
storage nodes of the cell in row 3, column 5 as ``v(xdut.xarray.xc3_5_q)`` and ``v(xdut.xarray.xc3_5_qb)``, the names
that the flat extraction gives the plain array's ``xc3_5/q``. The estimate shows why one node a line is enough: the
whole wordline strap is about 24 ohm against 9 fF.

Estimate
--------

The resistance of a section is the sheet resistance times its length over its drawn width. Metal2 and Metal3 are
0.088 ohm per square at target (0.073 to 0.103). The process specification gives the same figure for a 0.20 um wide
snake, so we apply no line-width correction.

The capacitance per unit length is the three-line formula of Sakurai and Tamaru, a line of width W and thickness T at
height H over a ground plane, with a neighbour at space S on each side::

    C/L = eps (1.15 W/H + 2.80 (T/H)^0.222)
          + 2 eps (0.03 W/H + 0.83 T/H - 0.07 (T/H)^0.222) (S/H)^-1.34

In a dense array the cell wiring one level down acts as the ground plane, so H is the dielectric between the line and
the metal below it (0.54 um, Metal1 to Metal2 and Metal2 to Metal3). T is 0.49 um for Metal2 and Metal3. We take eps
from the kit's own area capacitance, 68 aF/um2 between Metal2 and Metal3 across 0.54 um, which gives 36.7 aF/um
(a relative permittivity of 4.15). The neighbours are counted as quiet. The wordlines that cross above a bitline are
left out and would add about 2% to it. Taking the substrate as the plane under Metal2 instead (H = 1.60 um) gives
160 aF/um, within 10% of the figure below, but puts W/H outside the range that the formulas were fitted over.

A wordline fed at one end has an Elmore delay of RC/2 from end to end, and fed at its centre RC/8, which is what
the array uses. A bitline is fed at one end.

.. list-table::
   :header-rows: 1

   * - Line
     - Section (um)
     - R a section (ohm)
     - Plate and fringe (aF/um)
     - Each neighbour (aF/um)
     - C a section (fF)
     - Sections
     - R end to end (ohm)
     - C end to end (fF)
     - Elmore delay (fs)
   * - WWL
     - 3.4
     - 1.496
     - 116.3
     - 22.2
     - 0.546
     - 2 x 8
     - 23.94
     - 8.74
     - 26.1 (RC/8)
   * - RWL
     - 3.4
     - 1.496
     - 116.3
     - 22.2
     - 0.546
     - 2 x 8
     - 23.94
     - 8.74
     - 26.1 (RC/8)
   * - WBL
     - 1.6
     - 0.704
     - 116.3
     - 29.9
     - 0.282
     - 16
     - 11.26
     - 4.51
     - 25.4 (RC/2)
   * - WBLB
     - 1.6
     - 0.704
     - 116.3
     - 29.9
     - 0.282
     - 16
     - 11.26
     - 4.51
     - 25.4 (RC/2)
   * - RBL
     - 1.6
     - 0.704
     - 116.3
     - 29.9
     - 0.282
     - 16
     - 11.26
     - 4.51
     - 25.4 (RC/2)

Each half of a wordline is 11.97 ohm and 4.37 fF. The delays are those of the wire alone. The cells add their gate
and junction loads through the transistor models, and these are of the same order as the wire's capacitance.

Estimate against extraction
---------------------------

The drawn cell is 6.71 um wide and 2.6 um high, against the 3.4 by 1.6 um of the estimate, because the kit's PCells
give every device an active and contacts of its own and the read stack sits beside the storage devices. The wordline
straps are Metal3, 0.30 um wide, and run 109.4 um across both halves and the 2 um centre channel. The bitlines are
Metal2, 0.20 um wide, 42 um long.

``scripts/wire_ratio.py`` reads the capacitance of every line from the extracted netlist (``signoff extract
signoff/isalow_array.toml``), to ground and to every other net, and traces each line through the drawn metal of the
GDS with KLayout. The drawn resistance is the kit's typical sheet resistance (Metal2 and Metal3 0.088 ohm per
square) over the strap's drawn length and width. A strap has no cut in series between its pin and its far end, so the
vias enter only as the branch stack to each device (a via2, a via1 and a poly contact to a gate, 33 ohm, or a via1
and a diffusion contact to a drain, 26 ohm), given in its own column. The Elmore delay on both sides is RC/8 for a
wordline (fed at its centre) and RC/2 for a bitline (fed at one end), wire alone. A ratio is estimate over
extraction, so a ratio under one means that the estimate was light.

The extraction carries two to three and a half times the estimated capacitance (a write wordline 30 fF against
8.7 fF, a read bitline 8.4 to 13.6 fF against 4.5 fF). Most of the difference is the drawn pitch, about twice the
estimate, and the coupling to the cells' own nodes under the lines, which the estimate left to the transistor models.
The drawn lines also have 1.34 (wordlines) and 1.64 (bitlines) times the estimated resistance, because they are
longer, so the Elmore delays are three to six times the estimate. At 78 to 144 fs they are still far below a
picosecond and move no access time. In every inner column the write bitline runs close to the read bitline of the
column to its left, so the write bitline on the left edge of each half (WBL0, WBL8) and the read bitline on its right
edge (RBL7, RBL15) carry less capacitance than the others. CI writes the table again from the extraction and fails if it differs
(``python3 scripts/wire_ratio.py build/extracted/isalow_array.spice build/gds/isalow_array.gds --check
doc/wire_rc.rst``).

.. Generated by scripts/wire_ratio.py from the extracted array; do not edit between these markers.

.. list-table::
   :header-rows: 1

   * - Line
     - Layer
     - Drawn length (um)
     - Width (um)
     - Cuts on the net
     - Branch stack (ohm)
     - R estimated (ohm)
     - R drawn (ohm)
     - C estimated (fF)
     - C extracted (fF)
     - C ratio
     - Elmore estimated (fs)
     - Elmore drawn (fs)
     - Elmore ratio
   * - WWL0
     - metal3
     - 109.36
     - 0.30
     - 96
     - 33
     - 23.94
     - 32.08
     - 8.74
     - 30.00
     - 0.291
     - 26.1
     - 120.3
     - 0.217
   * - WWL1
     - metal3
     - 109.36
     - 0.30
     - 96
     - 33
     - 23.94
     - 32.08
     - 8.74
     - 29.99
     - 0.291
     - 26.1
     - 120.2
     - 0.217
   * - WWL2
     - metal3
     - 109.36
     - 0.30
     - 96
     - 33
     - 23.94
     - 32.08
     - 8.74
     - 29.99
     - 0.291
     - 26.1
     - 120.2
     - 0.217
   * - WWL3
     - metal3
     - 109.36
     - 0.30
     - 96
     - 33
     - 23.94
     - 32.08
     - 8.74
     - 29.99
     - 0.291
     - 26.1
     - 120.2
     - 0.217
   * - WWL4
     - metal3
     - 109.36
     - 0.30
     - 96
     - 33
     - 23.94
     - 32.08
     - 8.74
     - 29.99
     - 0.291
     - 26.1
     - 120.2
     - 0.217
   * - WWL5
     - metal3
     - 109.36
     - 0.30
     - 96
     - 33
     - 23.94
     - 32.08
     - 8.74
     - 29.99
     - 0.291
     - 26.1
     - 120.2
     - 0.217
   * - WWL6
     - metal3
     - 109.36
     - 0.30
     - 96
     - 33
     - 23.94
     - 32.08
     - 8.74
     - 29.99
     - 0.291
     - 26.1
     - 120.2
     - 0.217
   * - WWL7
     - metal3
     - 109.36
     - 0.30
     - 96
     - 33
     - 23.94
     - 32.08
     - 8.74
     - 29.99
     - 0.291
     - 26.1
     - 120.2
     - 0.217
   * - WWL8
     - metal3
     - 109.36
     - 0.30
     - 96
     - 33
     - 23.94
     - 32.08
     - 8.74
     - 29.99
     - 0.291
     - 26.1
     - 120.2
     - 0.217
   * - WWL9
     - metal3
     - 109.36
     - 0.30
     - 96
     - 33
     - 23.94
     - 32.08
     - 8.74
     - 29.99
     - 0.291
     - 26.1
     - 120.2
     - 0.217
   * - WWL10
     - metal3
     - 109.36
     - 0.30
     - 96
     - 33
     - 23.94
     - 32.08
     - 8.74
     - 29.99
     - 0.291
     - 26.1
     - 120.2
     - 0.217
   * - WWL11
     - metal3
     - 109.36
     - 0.30
     - 96
     - 33
     - 23.94
     - 32.08
     - 8.74
     - 29.99
     - 0.291
     - 26.1
     - 120.2
     - 0.217
   * - WWL12
     - metal3
     - 109.36
     - 0.30
     - 96
     - 33
     - 23.94
     - 32.08
     - 8.74
     - 29.99
     - 0.291
     - 26.1
     - 120.2
     - 0.217
   * - WWL13
     - metal3
     - 109.36
     - 0.30
     - 96
     - 33
     - 23.94
     - 32.08
     - 8.74
     - 29.99
     - 0.291
     - 26.1
     - 120.2
     - 0.217
   * - WWL14
     - metal3
     - 109.36
     - 0.30
     - 96
     - 33
     - 23.94
     - 32.08
     - 8.74
     - 29.99
     - 0.291
     - 26.1
     - 120.2
     - 0.217
   * - WWL15
     - metal3
     - 109.36
     - 0.30
     - 96
     - 33
     - 23.94
     - 32.08
     - 8.74
     - 30.00
     - 0.291
     - 26.1
     - 120.3
     - 0.217
   * - RWL0
     - metal3
     - 109.36
     - 0.30
     - 48
     - 33
     - 23.94
     - 32.08
     - 8.74
     - 20.93
     - 0.417
     - 26.1
     - 83.9
     - 0.311
   * - RWL1
     - metal3
     - 109.36
     - 0.30
     - 48
     - 33
     - 23.94
     - 32.08
     - 8.74
     - 20.62
     - 0.424
     - 26.1
     - 82.7
     - 0.316
   * - RWL2
     - metal3
     - 109.36
     - 0.30
     - 48
     - 33
     - 23.94
     - 32.08
     - 8.74
     - 20.62
     - 0.424
     - 26.1
     - 82.7
     - 0.316
   * - RWL3
     - metal3
     - 109.36
     - 0.30
     - 48
     - 33
     - 23.94
     - 32.08
     - 8.74
     - 20.62
     - 0.424
     - 26.1
     - 82.7
     - 0.316
   * - RWL4
     - metal3
     - 109.36
     - 0.30
     - 48
     - 33
     - 23.94
     - 32.08
     - 8.74
     - 20.62
     - 0.424
     - 26.1
     - 82.7
     - 0.316
   * - RWL5
     - metal3
     - 109.36
     - 0.30
     - 48
     - 33
     - 23.94
     - 32.08
     - 8.74
     - 20.62
     - 0.424
     - 26.1
     - 82.7
     - 0.316
   * - RWL6
     - metal3
     - 109.36
     - 0.30
     - 48
     - 33
     - 23.94
     - 32.08
     - 8.74
     - 20.62
     - 0.424
     - 26.1
     - 82.7
     - 0.316
   * - RWL7
     - metal3
     - 109.36
     - 0.30
     - 48
     - 33
     - 23.94
     - 32.08
     - 8.74
     - 20.62
     - 0.424
     - 26.1
     - 82.7
     - 0.316
   * - RWL8
     - metal3
     - 109.36
     - 0.30
     - 48
     - 33
     - 23.94
     - 32.08
     - 8.74
     - 20.62
     - 0.424
     - 26.1
     - 82.7
     - 0.316
   * - RWL9
     - metal3
     - 109.36
     - 0.30
     - 48
     - 33
     - 23.94
     - 32.08
     - 8.74
     - 20.62
     - 0.424
     - 26.1
     - 82.7
     - 0.316
   * - RWL10
     - metal3
     - 109.36
     - 0.30
     - 48
     - 33
     - 23.94
     - 32.08
     - 8.74
     - 20.62
     - 0.424
     - 26.1
     - 82.7
     - 0.316
   * - RWL11
     - metal3
     - 109.36
     - 0.30
     - 48
     - 33
     - 23.94
     - 32.08
     - 8.74
     - 20.62
     - 0.424
     - 26.1
     - 82.7
     - 0.316
   * - RWL12
     - metal3
     - 109.36
     - 0.30
     - 48
     - 33
     - 23.94
     - 32.08
     - 8.74
     - 20.62
     - 0.424
     - 26.1
     - 82.7
     - 0.316
   * - RWL13
     - metal3
     - 109.36
     - 0.30
     - 48
     - 33
     - 23.94
     - 32.08
     - 8.74
     - 20.62
     - 0.424
     - 26.1
     - 82.7
     - 0.316
   * - RWL14
     - metal3
     - 109.36
     - 0.30
     - 48
     - 33
     - 23.94
     - 32.08
     - 8.74
     - 20.62
     - 0.424
     - 26.1
     - 82.7
     - 0.316
   * - RWL15
     - metal3
     - 109.36
     - 0.30
     - 48
     - 33
     - 23.94
     - 32.08
     - 8.74
     - 20.94
     - 0.417
     - 26.1
     - 84.0
     - 0.311
   * - WBL0
     - metal2
     - 42.00
     - 0.20
     - 48
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 13.83
     - 0.326
     - 25.4
     - 127.8
     - 0.199
   * - WBL1
     - metal2
     - 42.00
     - 0.20
     - 48
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 15.61
     - 0.289
     - 25.4
     - 144.2
     - 0.176
   * - WBL2
     - metal2
     - 42.00
     - 0.20
     - 48
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 15.61
     - 0.289
     - 25.4
     - 144.2
     - 0.176
   * - WBL3
     - metal2
     - 42.00
     - 0.20
     - 48
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 15.61
     - 0.289
     - 25.4
     - 144.2
     - 0.176
   * - WBL4
     - metal2
     - 42.00
     - 0.20
     - 48
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 15.61
     - 0.289
     - 25.4
     - 144.2
     - 0.176
   * - WBL5
     - metal2
     - 42.00
     - 0.20
     - 48
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 15.61
     - 0.289
     - 25.4
     - 144.2
     - 0.176
   * - WBL6
     - metal2
     - 42.00
     - 0.20
     - 48
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 15.61
     - 0.289
     - 25.4
     - 144.2
     - 0.176
   * - WBL7
     - metal2
     - 42.00
     - 0.20
     - 48
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 15.61
     - 0.289
     - 25.4
     - 144.2
     - 0.176
   * - WBL8
     - metal2
     - 42.00
     - 0.20
     - 48
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 11.01
     - 0.410
     - 25.4
     - 101.7
     - 0.250
   * - WBL9
     - metal2
     - 42.00
     - 0.20
     - 48
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 15.61
     - 0.289
     - 25.4
     - 144.2
     - 0.176
   * - WBL10
     - metal2
     - 42.00
     - 0.20
     - 48
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 15.61
     - 0.289
     - 25.4
     - 144.2
     - 0.176
   * - WBL11
     - metal2
     - 42.00
     - 0.20
     - 48
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 15.61
     - 0.289
     - 25.4
     - 144.2
     - 0.176
   * - WBL12
     - metal2
     - 42.00
     - 0.20
     - 48
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 15.61
     - 0.289
     - 25.4
     - 144.2
     - 0.176
   * - WBL13
     - metal2
     - 42.00
     - 0.20
     - 48
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 15.61
     - 0.289
     - 25.4
     - 144.2
     - 0.176
   * - WBL14
     - metal2
     - 42.00
     - 0.20
     - 48
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 15.61
     - 0.289
     - 25.4
     - 144.2
     - 0.176
   * - WBL15
     - metal2
     - 42.00
     - 0.20
     - 48
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 15.61
     - 0.289
     - 25.4
     - 144.2
     - 0.176
   * - WBLB0
     - metal2
     - 42.00
     - 0.20
     - 48
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 10.72
     - 0.421
     - 25.4
     - 99.0
     - 0.257
   * - WBLB1
     - metal2
     - 42.00
     - 0.20
     - 48
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 10.72
     - 0.421
     - 25.4
     - 99.0
     - 0.257
   * - WBLB2
     - metal2
     - 42.00
     - 0.20
     - 48
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 10.72
     - 0.421
     - 25.4
     - 99.0
     - 0.257
   * - WBLB3
     - metal2
     - 42.00
     - 0.20
     - 48
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 10.72
     - 0.421
     - 25.4
     - 99.0
     - 0.257
   * - WBLB4
     - metal2
     - 42.00
     - 0.20
     - 48
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 10.72
     - 0.421
     - 25.4
     - 99.0
     - 0.257
   * - WBLB5
     - metal2
     - 42.00
     - 0.20
     - 48
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 10.72
     - 0.421
     - 25.4
     - 99.0
     - 0.257
   * - WBLB6
     - metal2
     - 42.00
     - 0.20
     - 48
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 10.72
     - 0.421
     - 25.4
     - 99.0
     - 0.257
   * - WBLB7
     - metal2
     - 42.00
     - 0.20
     - 48
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 10.72
     - 0.421
     - 25.4
     - 99.0
     - 0.257
   * - WBLB8
     - metal2
     - 42.00
     - 0.20
     - 48
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 10.72
     - 0.421
     - 25.4
     - 99.0
     - 0.257
   * - WBLB9
     - metal2
     - 42.00
     - 0.20
     - 48
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 10.72
     - 0.421
     - 25.4
     - 99.0
     - 0.257
   * - WBLB10
     - metal2
     - 42.00
     - 0.20
     - 48
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 10.72
     - 0.421
     - 25.4
     - 99.0
     - 0.257
   * - WBLB11
     - metal2
     - 42.00
     - 0.20
     - 48
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 10.72
     - 0.421
     - 25.4
     - 99.0
     - 0.257
   * - WBLB12
     - metal2
     - 42.00
     - 0.20
     - 48
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 10.72
     - 0.421
     - 25.4
     - 99.0
     - 0.257
   * - WBLB13
     - metal2
     - 42.00
     - 0.20
     - 48
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 10.72
     - 0.421
     - 25.4
     - 99.0
     - 0.257
   * - WBLB14
     - metal2
     - 42.00
     - 0.20
     - 48
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 10.72
     - 0.421
     - 25.4
     - 99.0
     - 0.257
   * - WBLB15
     - metal2
     - 42.00
     - 0.20
     - 48
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 10.72
     - 0.421
     - 25.4
     - 99.0
     - 0.257
   * - RBL0
     - metal2
     - 42.00
     - 0.20
     - 32
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 13.59
     - 0.332
     - 25.4
     - 125.5
     - 0.202
   * - RBL1
     - metal2
     - 42.00
     - 0.20
     - 32
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 13.59
     - 0.332
     - 25.4
     - 125.5
     - 0.202
   * - RBL2
     - metal2
     - 42.00
     - 0.20
     - 32
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 13.59
     - 0.332
     - 25.4
     - 125.5
     - 0.202
   * - RBL3
     - metal2
     - 42.00
     - 0.20
     - 32
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 13.59
     - 0.332
     - 25.4
     - 125.5
     - 0.202
   * - RBL4
     - metal2
     - 42.00
     - 0.20
     - 32
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 13.59
     - 0.332
     - 25.4
     - 125.5
     - 0.202
   * - RBL5
     - metal2
     - 42.00
     - 0.20
     - 32
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 13.59
     - 0.332
     - 25.4
     - 125.5
     - 0.202
   * - RBL6
     - metal2
     - 42.00
     - 0.20
     - 32
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 13.59
     - 0.332
     - 25.4
     - 125.5
     - 0.202
   * - RBL7
     - metal2
     - 42.00
     - 0.20
     - 32
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 8.43
     - 0.535
     - 25.4
     - 77.9
     - 0.326
   * - RBL8
     - metal2
     - 42.00
     - 0.20
     - 32
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 13.59
     - 0.332
     - 25.4
     - 125.5
     - 0.202
   * - RBL9
     - metal2
     - 42.00
     - 0.20
     - 32
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 13.59
     - 0.332
     - 25.4
     - 125.5
     - 0.202
   * - RBL10
     - metal2
     - 42.00
     - 0.20
     - 32
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 13.59
     - 0.332
     - 25.4
     - 125.5
     - 0.202
   * - RBL11
     - metal2
     - 42.00
     - 0.20
     - 32
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 13.59
     - 0.332
     - 25.4
     - 125.5
     - 0.202
   * - RBL12
     - metal2
     - 42.00
     - 0.20
     - 32
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 13.59
     - 0.332
     - 25.4
     - 125.5
     - 0.202
   * - RBL13
     - metal2
     - 42.00
     - 0.20
     - 32
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 13.59
     - 0.332
     - 25.4
     - 125.5
     - 0.202
   * - RBL14
     - metal2
     - 42.00
     - 0.20
     - 32
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 13.59
     - 0.332
     - 25.4
     - 125.5
     - 0.202
   * - RBL15
     - metal2
     - 42.00
     - 0.20
     - 32
     - 26
     - 11.26
     - 18.48
     - 4.51
     - 10.01
     - 0.451
     - 25.4
     - 92.5
     - 0.275

.. End of the generated table.

Corners
-------

The wire resistors carry the temperature coefficient of the kit's ``Rparasitic``, 3530 ppm/K, close to the 3500 ppm/K
of Metal2 and Metal3, so the resistance follows temperature. They are plain resistors because the sign-off tool does not
read ``Rparasitic`` as a device. That model's corner factor is 1.0 in every resistor corner anyway, so the spread of the
sheet resistance is not simulated either way. At these resistances that moves no delay that matters. ``cparasitic`` is scaled by 0.9
and 1.1 in the best and worst capacitor corners.

Sources
-------

- SG13G2 Process Specification, Rev. 1.2: section 2.13 (Resistances, Line Width Deltas, Temperature Coefficients),
  section 2.16 (Layer Thickness Values) and section 2.17 (Parasitic Capacitances).
- SG13G2 Layout Rules, Rev. 0.4: section 5.1 (NWell) and section 5.17 (Metal(n=2-5)).
- The kit's Magic extraction rules (typical sheet and contact resistances).
- T. Sakurai and K. Tamaru, "Simple formulas for two- and three-dimensional capacitances", IEEE Transactions on
  Electron Devices, 1983.
- T. Sakurai, "Closed-form expressions for interconnection delay, coupling, and crosstalk in VLSI's", IEEE
  Transactions on Electron Devices, 1993.
