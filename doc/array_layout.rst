Drawn array
===========

The array is drawn by ``scripts/array_layout.py``, a klayout.db script that places the kit's SG13_dev PCells
(nmos, pmos, ptap1, ntap1) and draws the wiring around them. ``make`` writes ``build/gds/isalow_array.gds``, and
``make layout-png`` redraws the two pictures below.

.. image:: isalow_array.png

Bit cell tile
-------------

Every bit is the same tile, 6.71 um wide and 2.60 um high. Rows alternate between the tile and its mirror image, so
each VSS rail, each VDDA rail and each n-well band is shared by two rows. Every gate runs vertically.

.. image:: isalow_bitcell_tile.png

The six NMOS devices sit in one row above the VSS rail, from left to right the left pass gate, the two pull-downs,
the right pass gate, RDLOW and RDACC. The two pull-ups sit in the n-well above their pull-downs and share a poly line
with them. The latch is crossed on Metal1 in the gap between the NMOS and PMOS rows, Q on the lower track to the right
inverter's gate and QB on the upper track to the left inverter's gate and on to the RDLOW gate.

Each tile has its own substrate tie on the VSS rail and its own n-well tie on the VDDA rail. Both are centred on the
rail, so the mirrored row above or below lays an identical tie over them.

.. list-table::
   :header-rows: 1

   * - Device
     - W / L (um)
     - Gate
     - Terminals
   * - Left pass gate
     - 0.80 / 0.13
     - WWL
     - WBL, Q
   * - Left pull-down, pull-up
     - 0.50 / 0.13, 0.15 / 0.13
     - QB
     - Q, VSS or VDDA
   * - Right pull-down, pull-up
     - 0.50 / 0.13, 0.15 / 0.13
     - Q
     - QB, VSS or VDDA
   * - Right pass gate
     - 0.80 / 0.13
     - WWL
     - QB, WBLB
   * - RDLOW
     - 0.30 / 0.13
     - QB
     - VSS, RDN
   * - RDACC
     - 0.30 / 0.13
     - RWL
     - RDN, RBL

.. list-table::
   :header-rows: 1

   * - Line
     - Layer
     - Position in the tile (um from the left or bottom edge)
   * - WBL, WBLB, RBL
     - Metal2, vertical, 0.20 wide
     - x 0.10, 4.39, 6.35
   * - WWL, RWL
     - Metal3, horizontal, 0.30 wide
     - y 1.85, 1.06
   * - VSS, VDDA
     - Metal1, horizontal, 0.40 wide across the shared edge
     - y 0 and 2.60

Array
-----

The 16 columns form two halves of eight with a 2.0 um channel between them, and a 1.5 um margin lies outside each
outer column. The whole block is 112.36 um by 42.40 um, pin stubs included. In the channel and in both margins a VSS
and a VDDA strap on Metal2 run from the bottom to the top edge and take a via onto every rail of their net.

Dummy poly lines stand where the missing neighbour's nearest gate would be, to the left of columns 0 and 8 and to the
right of columns 7 and 15, so that the outer columns see the same poly around them as the inner ones. The rules ask for
none.

.. list-table::
   :header-rows: 1

   * - Pins
     - Layer
     - Place
   * - WBL0 to WBL15, WBLB0 to WBLB15
     - Metal2
     - top edge (row 15), toward the write columns
   * - RBL0 to RBL15
     - Metal2
     - bottom edge (row 0), toward the read columns
   * - WWL0 to WWL15, RWL0 to RWL15
     - Metal3
     - centre channel, where the row drivers connect
   * - VSS, VDDA
     - Metal2
     - left and right edges

Extracted netlist
-----------------

``signoff extract signoff/isalow_array.toml`` writes ``build/extracted/isalow_array.spice``, a flat netlist with
capacitance only, with the ports of ``spice/isalow_array.spice`` in the same order. A wordline or bitline is the port's
own net (``WWL3``, ``RWL3``, ``WBL5``, ``WBLB5``, ``RBL5``). A cell's inner nets are named after the schematic path
with underscores, so the storage nodes of cell XC3_5 are ``xc3_5_q`` and ``xc3_5_qb``, and its read stack node is
``xc3_5_rdn``. A deck that writes the schematic names, for example ``v(xarray.xc3_5.q)``, has them rewritten to these
by the sign-off tool when it runs the extracted array.

Wire capacitance of a line in the extraction, summed over every other net. The transistors add their gate and
junction capacitance through the models.

.. list-table::
   :header-rows: 1

   * - Net
     - C (fF)
   * - RBL5
     - 13.6
   * - WBL5
     - 15.6
   * - WBLB5
     - 10.7
   * - WWL3
     - 30.0
   * - RWL3
     - 20.6

Results
-------

``signoff run signoff/isalow_array.toml`` gave zero DRC errors, an LVS match of 2,048 devices and 82 ports, and
extraction in about 3 s. The array_rbl bench drives RWL15 through the macro's row driver, loads every read bitline
with the macro's read column (both schematic), starts row 15 at zeros and every other row at ones, and measures the
slower of RBL0 and RBL15 from RWL15 at VDD/2 to the sense trip of a DC sweep in the same run. On the extracted array:

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply (V)
     - RBL fall (ns)
   * - tt
     - 1.20
     - 0.254
   * - ss_cold
     - 1.08
     - 0.467
   * - ff_hot
     - 1.32
     - 0.174
   * - sf_cold
     - 1.08
     - 0.371
   * - fs_hot
     - 1.08
     - 0.318

The limit is 1.0 ns, the bitline segment of the access budget. Each run took about one minute on one core.
