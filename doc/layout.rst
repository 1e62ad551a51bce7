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

The wrappers stand in one row, in the order bias and filters, input and signal path, then the output bias. The signal path is placed as M1, Q1, M3, M4D, M4, M5, M7, M8, R8, C8, so that IN, V1, X and OUT stay short. Under the row, each net runs on a metal3 track and every stub drops onto its track with a via2. The tracks are packed left edge first, and the signal nets V1, X, OUT, IN and G8 get the tracks nearest the row. VDD and VSS run below the signal tracks on 4 um tracks with a via2 every 0.5 um on each stub. Their pins are placed at the middle of the signal path, because a thin supply track over the whole row dropped 66 mV at the sources of M4 in the first extraction and moved the bias of every stage.

Every pin is labelled on its metal3 track in the top cell.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Place
   * - IN, OUT, IBIAS
     - metal3
     - left end of the net's track
   * - VDD, VSS
     - metal3
     - middle of the signal path, on the 4 um track

Checks
------

``signoff run signoff/rx.toml --only drc,lvs`` runs the PDK's KLayout DRC deck and LVS with Magic and netgen on the built GDS, and ``signoff extract signoff/rx.toml tia`` writes the extracted netlist to ``build/extracted/tia.spice``. Parasitics are extracted with resistance (``parasitics = "rc"``). While you change the script, ``make layout`` takes a few seconds, and the log of the Magic run is ``build/layout/magic.log``.

The common-centroid array of M1 and M1R with dummies and the guard ring around Q1, M1 and the IN wiring are not drawn yet. M1 and M1R are placed apart, so the mirror has no matching layout, and the rows ``vicsize:layout:common_centroid`` and ``vicsize:layout:guard_ring`` stay open. The row is about 670 um long, so the area is well over the 5000 um2 of the specification's stretch row. A two-row floorplan with the filter capacitors beside their gates is the next step for both.
