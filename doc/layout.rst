TIA layout
==========

The TIA is drawn by a Magic script in three parts, which read the topology in ``lib/vicsize/tia.tcl`` and the sizes in ``design/tia.sizing.tcl``. ``layout/devices.tcl`` draws each device in a wrapper cell, ``layout/route.tcl`` joins the wrappers, and ``layout/tia.tcl`` holds the floorplan, places the rows and writes the views. You build it with ``make layout``, which writes ``build/gds/tia.gds`` and ``build/lef/tia.lef`` in a few seconds. The GDS is never committed. The LEF is committed as ``lef/tia.lef``, and signoff's ``rebuilt`` check holds it equal to the built one, so a layout change must be followed by a copy of the new LEF.

Devices
-------

Every MOS device and every rppd resistor comes from the PDK's Magic device generators. MOS devices are drawn with the finger count, finger width and length of the sizing file and a closed tap ring (psub ring for NMOS, nwell ring for PMOS), so each device ties its own body. The npn13G2 comes from KLayout's ``SG13_dev`` PCell, drawn by ``layout/npn.py`` and read into Magic after ``gds readonly true``, because Magic's own npn generator gives GDS that the PDK's DRC deck refuses. Magic leaves the EXTBlock layer (111/0) out of the rppd cells it writes, so ``layout/extblock.py`` adds it over each resistor body and its heads in the resistor's own cell.

Each wrapper straps the device's terminals and brings each one down to an exit line under the device as a metal2 stub. No strap runs over the fingers, because a strap there couples drain and source along the whole device.

.. list-table::
   :header-rows: 1

   * - Terminal
     - Strap
     - Exit
   * - Drain
     - metal2 across the top ends of the drain stripes, one via1 on each
     - left of the device
   * - Source
     - metal2 across the bottom ends of the source stripes, one via1 on each
     - right of the device, and under every fourth source stripe when the source is VDD or VSS
   * - Gate
     - metal1 across the poly contacts at both ends of the fingers
     - under the first stripe, from the bottom gate strap
   * - Body
     - the tap ring
     - via1 hung from the inner edge of the bottom side of the ring

On fingers of 1.5 um and wider, the diffusion is contacted over its middle 1.0 um only (the generator's ``diffcov``). The silicided diffusion carries the current to the contacts, and the shorter metal1 stripes couple drain and source less. Fingers of 1 um keep full contacts, because their two end straps need the whole stripe to stay 0.21 um apart. The filter resistors RF1 to RF7 are 0.3 um wide and take both contacts out sideways in metal2. A MOS finger narrower than 0.3 um leaves its contact metal1 too close to the gate strap for the metal1 spacing rule, which is why the filters are not drawn narrower. Contacting the gate at one end only is not used, because the generator then pulls the tap ring in so far that the implant rules pSD.i and pSD.j fail.

Floorplan
---------

The wrappers stand in nine rows, listed from top to bottom in ``floorplan`` in ``layout/tia.tcl``. Every row has its exits on one line at its bottom edge. An entry ``+N`` leaves N um free in a row.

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
     - M1R, M1, Q1, 1 um free, M4D, M4, M3
   * - 4
     - 16 um free, MN7, MC, M5, M7, M8, R8, C8
   * - 5
     - RF7, MBB
   * - 6
     - RF1, MB
   * - 7
     - R7, CB
   * - 8
     - CF1, CF7

M1, Q1, M5 and M7 are mirrored left to right. IN runs only from the drain of M1 to the emitter of Q1, and V1 stays within Q1, M4D, M4 and M3 in row 3. Row 4 is shifted so that the exits of M5 and M7 on X lie under the drain of M4. OUT lies in row 4 right of M7, away from IN. M1R sits beside M1 at the left edge of the block, and the space right of Q1 and the free left edge are kept for the substrate ring around Q1, M1 and IN and for the common-centroid array of M1 and M1R.

Routing
-------

The routing runs over the cells, because no wrapper draws metal3 or above. Each net gets a metal5 track above the exit line of every row that it reaches, and each stub climbs to it through via2, via3 and a metal4 column at its own x. Signal and bias tracks are 0.62 um wide, and every via box of their stubs is as tall as the track, so that it holds two cuts. A net that reaches several rows is joined by a metal4 riser at an x that is clear of every stub in the rows it crosses, with a via4 on each of its tracks. V1, X, OUT, IN and G8 get the tracks nearest the exit line.

VDD and VSS run on 1.2 um metal5 tracks over the full width of every row, joined by 0.8 um risers near the left end, the middle and the right end. Each supply stub is extended 0.4 um below the exit line and carries via2 and via3 along its whole length.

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

Wiring capacitance
------------------

``make wiring`` runs ``signoff extract signoff/rx.toml tia`` and then ``vicsize wiring tia``, which sums the capacitance of every signal net of ``build/extracted/tia.spice`` (to ground and to other nets, each coupling counted on both of its nets) and writes ``build/wiring/tia.wiring.tcl``. The committed ``design/tia.wiring.tcl`` is held equal to it by a ``rebuilt`` entry. The table below gives the nets with a target.

.. list-table::
   :header-rows: 1

   * - Net
     - Target (fF)
     - Stacked rows, commit 2f0f56a (fF)
     - Compact floorplan, commit 306e6d5 (fF)
   * - V1
     - 8
     - 18.73
     - 15.78
   * - X
     - 12
     - 29.66
     - 16.06
   * - OUT
     - 10
     - 19.26
     - 9.36
   * - IN
     - 8
     - 13.44
     - 8.42
   * - G8
     -
     - 9.05
     - 9.12

Both columns were printed by ``vicsize wiring tia`` after ``make netlist layout wiring`` at the commit named. OUT meets its target and V1, X and IN do not, so ``vicsize:layout:wiring`` stays open. A hierarchical extraction of the compact floorplan (Magic ``extract all`` and ``ext2spice hierarchy on`` on the built GDS, outside the project) puts most of what is left inside the devices and wrappers, not in the routing:

.. list-table::
   :header-rows: 1

   * - Net
     - Generator cells (fF)
     - Wrappers (fF)
     - Routing (fF)
   * - V1
     - 5.0 (M3 2.3, M4 1.1, M4D 1.0, Q1 0.6)
     - 7.2 (M3 4.2, M4 1.3, M4D 1.0, Q1 0.7)
     - 1.8
   * - X
     - 5.4 (M5 2.2, M7 2.3, M4 0.8)
     - 6.3 (M5 3.3, M7 2.1, M4 0.9)
     - 2.9

The generator cells couple neighbouring drain and source stripes in metal1, which scales with the total width of the device. In the wrappers of the 1 um finger devices (M3, M4, M4D), the two end straps are only 0.36 um apart and run beside the gate straps, and M3 alone, 22 fingers wide, gives V1 4.2 fF. V1 can only reach its target with fewer and wider fingers on M3 and its mirror, which is a sizing change for the sizing engine.

Wiring resistance
-----------------

``layout/short_wiring.tcl`` writes a copy of the extracted netlist in which every wiring resistor is shorted, and ``layout/rerun_bench.tcl`` reruns a signoff bench folder on such a copy. The case wiring-r-1.1 of ``tests/netcopy.test`` runs the ac bench at ss_hot on both and holds the gain of the shorted copy to 0.1 GHz. On commit 306e6d5 it gives 2.801 GHz on the extracted netlist and 3.044 GHz shorted, a gain of 0.24 GHz, so the case is a listed miss. Shorting the wiring of one net at a time (``tclsh layout/short_wiring.tcl build/extracted/tia.spice COPY -net NET``, then ``tclsh layout/rerun_bench.tcl build/signoff/rx-ci/spec/ac/ss_hot COPY FOLDER``, on commit 306e6d5) gives these gains at ss_hot:

.. list-table::
   :header-rows: 1

   * - Net
     - Gain (GHz)
   * - VSS
     - 0.120
   * - PB3
     - 0.065
   * - VDD
     - 0.050
   * - X
     - 0.032
   * - PB5, NB
     - 0.028, 0.027
   * - G8, B, OUT
     - -0.043, -0.028, -0.025

A scratch copy of the extracted netlist in which only the source and body terminals of M8 were tied straight to the VSS pin (an edit outside the project) gained 0.118 GHz, and the body terminals alone gained nothing, nearly the whole VSS figure, so that figure comes from the contacts and straps of M8's three source stripes and not from the supply tracks. Trial builds of the layout script that were not kept moved the ss_hot bandwidth by less than 0.02 GHz each with supply tracks twice as wide, with the VSS pin over M8 and with full contacts and two-cut straps on M8. The two-cut vias on the signal and bias stubs gave 0.035 GHz and the extra source drops under the supply straps 0.06 GHz, and both are kept. Shorting the wiring of G8, B and OUT lowers the bandwidth, because their resistance adds to the peaking of the active inductor and of the base bias.

Missing resistance at the npn
-----------------------------

Magic extracts no wire resistance up to the terminals of the npn13G2, so the resistance of the IN wire at Q1's emitter and of the V1 wire at its collector is missing from the extracted netlist. ``layout/npn_wires.tcl`` adds series resistors at Q1's terminals in a copy of the extracted netlist, and ``layout/rerun_bench.tcl`` measures the copy.

In the drawn layout (commit 306e6d5) the emitter runs 2.7 um down its metal2 stub, climbs through via2, via3 and via4 with two cuts each, and runs 6.3 um along the IN track to the via stack of M1's drain, where the extraction ties the emitter to IN. The collector runs 3.1 um in metal1 to a single via1 cut, 4.8 um down its metal2 stub, through the same two-cut stack and 2.5 um along the V1 track to the stack of M4D's drain, where the extraction ties it to V1. The squares and cuts were read from ``build/gds/tia.gds`` with KLayout. With the typical values of the PDK's Magic extraction rules (110 mOhm/sq on metal1, 88 mOhm/sq on metal2 to metal5, 9 Ohm per via cut) they give the figures below, and the vias make up most of each.

.. list-table::
   :header-rows: 1

   * - Wire
     - Typical (Ohm)
     - High-end, 135 and 103 mOhm/sq and 20 Ohm per cut (Ohm)
   * - Q1 emitter to IN
     - 15.3
     - 32.1
   * - Q1 collector to V1
     - 25.3
     - 53.4

To measure the effect, run ``signoff sim signoff/rx.toml ac --corner ss_hot`` and then:

.. code-block:: none

   tclsh layout/npn_wires.tcl build/extracted/tia.spice build/npn/tia.spice -collector 25.3 -emitter 15.3 \
       -collector-node v1__a_6761_9370n13 -emitter-node IN
   tclsh layout/rerun_bench.tcl build/signoff/rx-ci.sim.ac/spec/ac/ss_hot build/npn/tia.spice build/npn/ac_ss_hot

The collector node is the node of the V1 track where the extraction joins the stubs of M4D. Its name changes with the layout, so look it up again in ``build/signoff/rx-ci.extract.tia/cells/tia/rc/flat.res.ext`` after a floorplan change. ``npn_wires.tcl`` stops with an error when the name is gone.

.. list-table::
   :header-rows: 1

   * - Netlist at ss_hot, commit 306e6d5
     - Bandwidth (GHz)
     - Transimpedance (dBOhm)
     - Input impedance (Ohm)
   * - Extracted
     - 2.801
     - 54.65
     - 154.2
   * - With typical wires
     - 2.735
     - 54.62
     - 168.3
   * - With high-end wires
     - 2.664
     - 54.60
     - 183.9
   * - Emitter wire alone, typical
     - 2.739
     - 54.62
     - 168.1
   * - Collector wire alone, typical
     - 2.798
     - 54.64
     - 154.3

Nearly all of the effect comes from the emitter wire, which adds almost its whole value to the input impedance. The extracted figures of the bandwidth row are therefore about 0.07 GHz too good at ss_hot.

Resistor model warning
----------------------

At most corners ngspice prints ``WARNING: V(i1,c) voltage is greater than specified by vmax`` for R8, R7 and RB. The rppd resistor uses the R3 CMC model, which compares the voltage between the body terminal and the inner end of each head with its parameter vmax. The kit's rppd card leaves vmax at the model default of 9.9e9 V, and the model uses it for nothing but this message, so resistance, capacitance and noise do not depend on it. The warning is printed during the first Newton iterations of an operating point, before ngspice falls back to gmin stepping. At the converged point of the schematic (``signoff sim signoff/rx.toml op --schematic``), no end of the three resistors is more than 1.2 V from the body, and the same deck with ``.nodeset`` at that point prints no warning. You can ignore it. The bodies stay on VSS, the substrate under the poly, because moving one to VDD changes the resistance by less than 5 ppm.

Sizing on the compact floorplan
-------------------------------

Two hand sizings were run through ``make signoff`` on this floorplan: the hand sizing that ``design/tia.sizing.tcl`` held at commit 306e6d5 and a schematic study's point that changes M3, M4D, M4, M5, M7, M8 and R8 (the same commit with those seven lines changed, not committed). Neither passed sign-off, because every run ended with ``SIGNOFF OPEN``.

.. list-table::
   :header-rows: 1

   * - Figure at ss_hot, or worst corner
     - Hand sizing
     - Study point
   * - Bandwidth, ss_hot (GHz)
     - 2.801
     - 3.273
   * - Noise, ss_hot (pA/sqrt(Hz))
     - 19.52
     - 20.47
   * - Noise averaged up to 3.5 GHz, ss_hot (pA/sqrt(Hz))
     - 20.95
     - 20.98
   * - Transimpedance, least (dBOhm)
     - 53.70 (sf)
     - 53.59 (ff_cold)
   * - Supply current, ff_cold (mA)
     - 1.458
     - 1.535
   * - Monte Carlo yield at 1.08 V
     - 0.025
     - 1.0
   * - Peaking, ff_cold (dB)
     - 0.51
     - 2.84
   * - Area (um2)
     - 5576
     - 5729

The study point has the larger bandwidth but misses the noise row by 0.47 pA/sqrt(Hz) at ss_hot, so the hand sizing was kept. The noise averaged up to 3.5 GHz is over the limit for both, which means that no hand change along this line closes the bandwidth and noise rows together. That is left to the sizing engine.

Checks
------

``signoff run signoff/rx.toml`` runs the PDK's KLayout DRC deck and LVS with Magic and netgen on the built GDS, and ``signoff extract signoff/rx.toml tia`` writes the extracted netlist to ``build/extracted/tia.spice``. Parasitics are extracted with resistance (``parasitics = "rc"``). The fault ``tests/faults/gain_stage_short.patch`` draws metal2 from the drain of M4 to its gate, and signoff plants it in a copy of the project and holds that LVS fails there. The log of the Magic run is ``build/layout/magic.log``.

The common-centroid array of M1 and M1R with dummies and the guard ring around Q1, M1 and the IN wiring are not drawn yet, so the rows ``vicsize:layout:common_centroid`` and ``vicsize:layout:guard_ring`` stay open.
