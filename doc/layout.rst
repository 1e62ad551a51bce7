TIA layout
==========

The TIA is drawn by ``layout/tia.tcl``, a Magic script that reads the topology in ``lib/vicsize/tia.tcl`` and the sizes in ``design/tia.sizing.tcl``. You build it with ``make layout``, which writes ``build/gds/tia.gds`` and ``build/lef/tia.lef``. Neither file is committed.

Devices
-------

Every MOS device and every rppd resistor comes from the PDK's Magic device generators. MOS devices are drawn with the finger count, finger width and length of the sizing file and a closed tap ring (psub ring for NMOS, nwell ring for PMOS), so each device ties its own body. The npn13G2 comes from KLayout's ``SG13_dev`` PCell, drawn by ``layout/npn.py`` and read into Magic after ``gds readonly true``, because Magic's own npn generator gives GDS that the PDK's DRC deck refuses. Magic leaves the EXTBlock layer (111/0) out of the rppd cells it writes, so ``layout/extblock.py`` adds it over each resistor body and its heads, 0.2 um wide of the poly, in the resistor's own cell. Magic's GDS reader joins layers cell by cell, so EXTBlock drawn in the top cell would not make the resistor a device.

Each device sits in a wrapper cell that straps its terminals and brings each one down to an exit line under the device as a metal2 stub:

.. list-table::
   :header-rows: 1

   * - Terminal
     - Strap
     - Exit
   * - Drain
     - metal3 over the upper half of the stripes, via2 on every drain stripe
     - left of the device
   * - Source
     - metal3 over the lower half of the stripes, via2 on every source stripe
     - right of the device
   * - Gate
     - metal1 across the poly contacts at both ends of the fingers
     - under the first bottom contact, in metal2 across the tap ring
   * - Body
     - the tap ring
     - lower right corner of the ring

Via1 covers only the middle 60 % of each wide stripe, so that the gate via under the stripe ends keeps its metal2 spacing. The filter resistors RF1 to RF7 are 0.3 um wide and take both contacts out sideways in metal2. A MOS finger narrower than 0.3 um leaves its contact metal1 too close to the gate strap for the metal1 spacing rule, which is why the filters are not drawn narrower.

Floorplan
---------

The wrappers stand in nine rows, listed from top to bottom in ``floorplan`` in ``layout/tia.tcl``. Every row has its exits on one line at its bottom edge, and the rows are stacked with 1.2 um between the exit line of one row and the top of the next.

.. list-table::
   :header-rows: 1

   * - Row
     - Wrappers, left to right
   * - 0
     - CF3, CF5
   * - 1
     - RF3, MP0
   * - 2
     - RF5, RB
   * - 3
     - M1, Q1, M4D, M4, M3
   * - 4
     - M1R, MN7, MC, M5, M7, M8, R8, C8
   * - 5
     - RF7, MBB
   * - 6
     - RF1, MB
   * - 7
     - R7, CB
   * - 8
     - CF1, CF7

M1, Q1, M5 and M7 are mirrored left to right, so that IN runs only from the drain of M1 to the emitter of Q1, V1 stays within Q1, M4D, M4 and M3, and X joins the drain of M4 to the adjacent exits of M5 and M7 in the row below. OUT lies in row 4 to the right of M7, away from IN. M1 and Q1 sit at the left end of row 3, on the block edge, which leaves the corner free for the common-centroid array and the guard ring.

The routing runs over the cells, because no wrapper draws metal4 or metal5. Each net gets a metal5 track above the exit line of every row that it reaches, and each stub climbs to it through via2, via3 and a metal4 riser at its own x. In each row the tracks are packed left edge first, and V1, X, OUT, IN and G8 get the tracks nearest the exit line. A net that reaches several rows is joined by a metal4 riser at an x that is clear of every stub in the rows it crosses, with a via4 on each of its tracks. When no such x is free inside the rows, the riser is placed right of them and the log says so. A row grows taller when its tracks need more height than its cells.

VDD and VSS run on 1.2 um metal5 tracks over the full width of every row, joined by 0.8 um risers near the left end, the middle and the right end. Each supply stub is extended 0.4 um below the exit line and carries via2 and via3 along its whole length. Metal3 runs up a drain or source stub of a supply into the wrapper's strap, so that the single via2 with which the wrapper joins strap and stub is bypassed. With this, the worst drop at a supply node of ``build/extracted/tia.spice`` is 8.7 mV on VDD and 6.5 mV on VSS at 1.2 V with 50 uA into IBIAS, where the one-row floorplan had 11.4 mV and 8.7 mV.

Every pin is labelled on its metal5 track in the top cell.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Place
   * - IN, OUT, IBIAS
     - metal5
     - left end of the net's track in its top row
   * - VDD, VSS
     - metal5
     - middle of the supply track over row 3

The filter capacitors CF1 to CF7 are drawn with nf 5 and wf 10, which makes each of them about 30 um by 12 um, so that two fit beside each other in one row.

.. list-table::
   :header-rows: 1

   * - Figure
     - One row
     - Stacked rows, RF7 at 48 um
     - Stacked rows, RF7 at 100 um
   * - Area (um2, signoff ``tia.area_um2``)
     - 14134
     - 4849
     - 7813
   * - Wiring capacitance of V1 (fF)
     - 21.4
     - 18.6
     - 18.7
   * - Wiring capacitance of X (fF)
     - 28.4
     - 29.6
     - 29.7
   * - Wiring capacitance of OUT (fF)
     - 21.5
     - 19.3
     - 19.3
   * - Wiring capacitance of IN (fF)
     - 14.1
     - 13.8
     - 13.4

The area comes from ``signoff run signoff/rx.toml`` and the capacitances are the sums of the C elements on each net in the ``build/extracted/tia.spice`` of ``signoff extract signoff/rx.toml tia``. RF7 was lengthened from 48 um to 100 um to hold the corner of the M7 gate filter at or below 100 kHz at ff_cold, and its row now sets the width of the block, so the area is over the 5000 um2 of the specification's stretch row again. Most of each sum lies inside the wrappers, for example between the interleaved drain and source straps of M7, which alone couple X to OUT by about 10 fF, so the floorplan moves these figures only a little.

Checks
------

``signoff run signoff/rx.toml --only drc,lvs`` runs the PDK's KLayout DRC deck and LVS with Magic and netgen on the built GDS, and ``signoff extract signoff/rx.toml tia`` writes the extracted netlist to ``build/extracted/tia.spice``. Parasitics are extracted with resistance (``parasitics = "rc"``). While you change the script, ``make layout`` takes a few seconds, and the log of the Magic run is ``build/layout/magic.log``.

The common-centroid array of M1 and M1R with dummies and the guard ring around Q1, M1 and the IN wiring are not drawn yet, so the rows ``vicsize:layout:common_centroid`` and ``vicsize:layout:guard_ring`` stay open.
