Characterisation
================

``vicsize char`` sweeps the PDK's devices in ngspice and writes one lookup table for each device and corner under ``build/lut/``. The sizing engine reads these tables instead of running trial simulations. You build them with ``make char``, which runs

::

   bin/vicsize char -config signoff/rx-crossings.toml -out build/lut -jobs 2

and ``make test`` builds them before anything else.

Corners
-------

The corners are read from ``signoff/rx-crossings.toml``, which includes ``signoff/rx.toml`` and through it the locked ``signoff/rx.limits.toml``. The five locked corners come from the locked file and the seven range crossings from the crossings file, so no corner is typed twice. Each device family is characterised at the model corner and temperature of its own kind, and a table is written under the name of every corner that uses it:

.. list-table::
   :header-rows: 1

   * - Family
     - Model library
     - Model corner taken from
   * - sg13_lv_nmos, sg13_lv_pmos
     - cornerMOSlv.lib
     - ``process`` (mos_tt, mos_ss, mos_ff, mos_sf, mos_fs)
   * - npn13G2
     - cornerHBT.lib
     - ``hbt`` (hbt_typ, hbt_wcs, hbt_bcs)
   * - rppd
     - cornerRES.lib
     - ``res`` (res_typ, res_wcs, res_bcs)

Every deck is written from a template in ``char/`` into its own folder under ``build/lut/runs/``, gets the PDK's ``.spiceinit`` copied beside it and runs with ``PDK=ihp-sg13g2`` as one single-threaded ngspice job. Up to ``-jobs`` runs go at once. A run that exits with an error, or whose log reports one, stops the whole build with the log named. The raw sweeps are deleted once the tables are written, and the decks and logs stay.

Tables
------

A table is a plain text file. The first line is ``# vicsize lookup table``, followed by header lines of a key and its value, a line ``data``, one row per grid point and a line ``end``.

.. list-table::
   :header-rows: 1

   * - Header key
     - Contents
   * - ``kit``
     - PDK name and a digest of its three corner libraries
   * - ``device``, ``corner``, ``model``, ``temperature``
     - the table's device, the corner it is written for, the model corner and temperature it was swept at
   * - ``axes``
     - the grid axes, which are the first columns
   * - ``columns``, ``units``
     - every column and its unit
   * - ``rows``
     - the row count, which must equal the product of the axis lengths

The reader in ``lib/vicsize/table.tcl`` refuses a missing file, a garbled value, a truncated file, a grid with holes and a table made for another kit, each with an error that names the file or the kit. It interpolates linearly along every axis and refuses a point outside the grid instead of extrapolating. ``vicsize::table::mos_width`` answers the sizing question of a MOS table: the total width that carries a drain current at a given gm/ID, length, VDS and VSB, with the VGS that it needs.

To find the VGS, ``mos_width`` first steps along the VGS grid at your L, VDS and VSB and takes the grid point of highest gm/ID as the peak. It then searches for your gm/ID only above that peak, where gm/ID falls as VGS rises, and the answer always lies on the strong-inversion side of the peak. This matters at the cold corners, where the leakage floor of the model gives low gm/ID values near VGS = 0 that a search from the bottom of the grid would take. A gm/ID above the peak is refused, and so is one that gm/ID does not fall to before the end of the grid at 1.2 V. Both errors name the table, L, VDS, VSB and the peak. Cases grid-3.3 to grid-3.12 of ``tests/char.test`` cover the ss_cold and ff_cold tables of both MOS devices and a small table in which the peak lies at the first grid point, at the last, or on the first or the second of two humps.

MOS tables
~~~~~~~~~~

Each MOS table holds one device at one finger width, because the current per micron depends on the finger width. The device is swept as four fingers, and every per-width column is divided by the whole width. PMOS voltages are given as magnitudes.

.. list-table::
   :header-rows: 1

   * - Axis
     - Values
   * - ``l_um``
     - 0.13, 0.2, 0.3, 0.5 and 1
   * - ``vsb_v``
     - 0, 0.2, 0.4 and 0.6
   * - ``vgs_v``
     - 0 to 1.32 in 20 mV
   * - ``vds_v``
     - 0.05 to 1.35 in 50 mV

The grid reaches 1.32 V in VGS and 1.35 V in VDS so that the 1.32 V supply of the crossings lies inside it, and 0.6 V in VSB so that M7 and MC, whose sources sit under VDD, stay inside it at the corners that the solve reaches. The engine refuses a bias past any edge instead of clamping it into a figure (see the engine guide, section Score).

.. list-table::
   :header-rows: 1

   * - Column
     - Unit
     - Source
   * - ``id_w``
     - A/um
     - ids over the whole width
   * - ``gm_id``, ``gds_id``
     - 1/V
     - gm and gds over ids
   * - ``gmb_gm``
     - 1
     - gmb over gm
   * - ``vdsat``
     - V
     - the model's vdss
   * - ``ft``
     - Hz
     - gm over 2 pi times the whole gate capacitance
   * - ``cgg_w``
     - F/um
     - cgg + cgsol + cgdol
   * - ``cgs_w``, ``cgd_w``
     - F/um
     - cgs + cgsol and cgd + cgdol
   * - ``cdb_w``, ``csb_w``
     - F/um
     - cjd + cbd and cjs + cbs

The operating-point ``cgg`` of the PSP model leaves out the overlap capacitances, so it is never used alone. For four 1 um fingers at L = 0.13 um and VGS = VDS = 0.6 V, ``tclsh tests/char.test`` at commit 2f0f56a prints 1.45 fF from ``cgg`` alone and 5.23 fF from the sum, the same as its AC run (case mos-1.3).

MOS noise tables
~~~~~~~~~~~~~~~~

The noise tables give the drain-current noise of sg13_lv_nmos and sg13_lv_pmos, one table per device, finger width and corner, named ``<device>_wf<width>_noise_<corner>.tbl``. The device is the same four-finger device as in the MOS tables. Gate, drain and body are held by voltage sources, so the drain noise is the short-circuit noise current. It is read through a 0 V source in the drain and a noiseless 1 Ohm current-controlled voltage source, so the output density of ``.noise`` in V/sqrt(Hz) is the drain density in A/sqrt(Hz). You rebuild only these tables with

::

   bin/vicsize char -only mos_noise -jobs 2

Each table gives the density as

::

   Sid(f) = 4 k T gamma gm (1 + flicker_hz / f)

in A^2/Hz, where T is the header's ``temperature`` plus 273.15 K and gm is the device's own, which you take from the MOS table of the same device and width (``gm_id`` times ``id_w`` times the width). Both columns hold for any number of fingers of the table's finger width. The header carries the two analysis frequencies as ``noise_frequencies_hz`` and the formula as ``drain_noise``. As in the MOS tables, PMOS voltages are given as magnitudes.

.. list-table::
   :header-rows: 1

   * - Axis
     - Values
   * - ``l_um``
     - 0.13, 0.2, 0.3, 0.5 and 1
   * - ``vsb_v``
     - 0, 0.2, 0.4 and 0.6
   * - ``vgs_v``
     - 0.3 to 1.35 in 50 mV
   * - ``vds_v``
     - 0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2 and 1.35

.. list-table::
   :header-rows: 1

   * - Column
     - Unit
     - Source
   * - ``id_w``, ``gm_id``
     - A/um, 1/V
     - the operating point of the noise analysis, equal to the MOS table at every shared point
   * - ``gamma``
     - 1
     - the white density over 4kT gm
   * - ``flicker_hz``
     - Hz
     - the flicker coefficient over the white density, which is the frequency at which the two terms are equal

The white density and the flicker coefficient are solved from the densities at 1 kHz and 10 MHz. The flicker term of both model cards falls exactly as 1/f (``efo`` = 1), so two frequencies are enough at every point, however high the corner. The density of a device rises roughly as the square of the frequency as the frequency nears the device's own fT, which for long devices at low current lies near 100 MHz or below. A higher second frequency would count that rise as white noise and, in weak inversion, drive the flicker term negative. The table therefore does not hold this rise. Check the ``ft`` column of the MOS table before you trust the noise of a long device near the band edge.

The gate axis starts at 0.3 V because below it, at the cold corners and the deeper body biases, the drain current is a few pA or less and the two densities no longer resolve the flicker term there. The engine refuses a device whose bias lies past the noise grid, with the terminal named. A white density or a flicker coefficient that is not positive stops the build with the noise file and the point named.

At commit 47327c7, after ``make char``, the tables hold these ranges for VDS = 0.6 V, VGS from 0.5 V to 0.8 V and every VSB, the same for both finger widths within 0.03 in gamma:

.. list-table::
   :header-rows: 1

   * - Device, L
     - gamma at tt
     - gamma at ss_hot
     - flicker_hz at tt
     - flicker_hz at ss_hot
   * - NMOS, 0.13 um
     - 0.78 to 0.89
     - 0.76 to 0.94
     - 2.0 to 34 MHz
     - 2.1 to 30 MHz
   * - NMOS, 0.3 um
     - 0.82 to 0.92
     - 0.85 to 0.94
     - 4.8 to 21 MHz
     - 3.9 to 15 MHz
   * - PMOS, 0.13 um
     - 1.20 to 1.60
     - 1.21 to 1.61
     - 6.8 to 86 MHz
     - 6.6 to 70 MHz
   * - PMOS, 0.3 um
     - 1.28 to 1.57
     - 1.30 to 1.58
     - 1.4 to 17 MHz
     - 1.5 to 14 MHz

This command prints the rows of the least and the greatest gamma of one range:

::

   awk '/^data$/ {d = 1; next} /^end$/ {d = 0} d && $1 == 0.13 && $3 >= 0.499 && $3 <= 0.801 && $4 == 0.6' build/lut/sg13_lv_nmos_wf1_noise_tt.tbl | sort -g -k7 | sed -n '1p;$p'

npn13G2 tables
~~~~~~~~~~~~~~

One npn13G2 table per corner holds Nx of 1, 2 and 4, VCE from 0.1 V to 1.3 V in 0.1 V and VBE from 0.6 V to 1.0 V in 5 mV. Between grid values of Nx, such as Nx 3, the reader interpolates with a real fraction, so Nx 3 reads as the mean of Nx 2 and Nx 4 (``tests/interpolation.test``). The emitter and the substrate sit at 0 V, so VCS equals VCE. Every figure is taken at the device's pins, so the model's re and rb are already inside gm, the capacitances and the admittances. The VBIC model reports no capacitances and no fT at the operating point, so each bias point runs AC analyses on three copies of the transistor: one driven at the base with the collector shorted, one driven at the collector with the base shorted, and one driven at the emitter with base and collector at AC ground, as Q1 sits in the TIA.

.. list-table::
   :header-rows: 1

   * - Column
     - Unit
     - Source
   * - ``ic``, ``beta``
     - A, 1
     - DC sweep, with the model's self-heating
   * - ``gm_ic``, ``go``, ``ft``
     - 1/V, S, Hz
     - y21, y22 and h21 at the highest frequency of a ladder from 1 kHz to 1 GHz that lies a decade below fT, because self-heating bends the readings below about 100 MHz
   * - ``cpi``, ``cmu``, ``ccs``
     - F
     - the imaginary parts of the y-parameters and the substrate current at 1 GHz
   * - ``rb``, ``re``
     - Ohm
     - the model card at the junction temperature, rb as rbx plus rbi/qb at the bias point
   * - ``ye1g_re`` to ``ye7g_im``
     - S
     - the emitter input admittance at 1, 3.5 and 7 GHz
   * - ``ladder_clean``
     - 1
     - 1 where a rung of the ladder gave a clean reading; 0 where none did, which happens only deep in saturation at the hot corners, and gm, go and fT then hold the top rung's reading. The engine refuses a Q1 bias that interpolates from such a row.

``tclsh tests/char_npn.test`` builds its own table at hbt_typ and 27 C, the model corner and temperature of tt. At commit 2f0f56a it prints, for Nx = 2, VCE = 0.7 V and 0.35 mA, an emitter input resistance (1/Re(ye)) of 94.8 Ohm at 3.5 GHz and an fT of 140 GHz.

In the table of ff_cold (hbt_bcs at -40 C), and in those of the crossings that share its model corner and temperature, go is negative at four points. All four have Nx = 4, VCE of 1.1 V or more and IC between 16.7 mA and 18.8 mA, far above any current in the TIA, and fT is above 400 GHz there, so go is the model's y22 at 1 GHz. At commit 2f0f56a, after ``make char``, this command lists them:

::

   awk '/^data$/ {d = 1; next} /^end$/ {d = 0} d && $7 < 0' build/lut/npn13G2_ff_cold.tbl

rppd tables
~~~~~~~~~~~

The rppd table gives the sheet resistance per drawn square at widths of 0.5 um and 1 um and its temperature slope. Two lengths (10 um and 20 um) are simulated at each width, so the heads drop out of the difference, and the slope comes from runs 5 K either side of the corner's temperature.

Run time
--------

At commit 2f0f56a, ``time taskset -c 0,1 make char`` from an empty ``build/lut`` made 48 ngspice runs and wrote 72 tables (six kinds for each of the 12 corners) in 75.6 s, on 2 cores of this machine while other jobs shared it. Every run is held to one thread (``set num_threads=1`` is added to its copy of ``.spiceinit``), because ngspice otherwise starts an OpenMP thread per core and parallel runs then compete for the same cores.

At commit 47327c7, with the noise tables added, the same command made 76 ngspice runs and wrote 120 tables in 88.3 s. The noise tables alone, ``time taskset -c 0,1 bin/vicsize char -only mos_noise -jobs 2``, made 28 runs and 48 tables in 19.3 s, and two runs without ``taskset`` took 23.1 s and 24.1 s.

Checks
------

``tests/char.test`` runs its own small characterisation and holds it to second simulations. ID and gm of a table point agree within 1 % with a direct ngspice op at the same finger width (ten 1 um NMOS fingers and five 2 um PMOS fingers), and the whole gate capacitance agrees within 5 % with an AC run. A copy of the MOS module with the overlap terms dropped, made by the deliberate test patch ``tests/cases/char_drop_overlap.patch``, fails that check. ``tests/char_npn.test`` holds fT and the emitter input resistance of the npn table within 10 % of a second simulation written in the test (h21 extrapolation and the emitter impedance at 3.5 GHz). The rppd sheet resistance at typ agrees within 3 % with the formula of the PDK's xschem symbol (260 Ohm per square of w + 6 nm).

``tests/noise_table.test`` builds its own noise tables of four 1 um NMOS fingers and four 2 um PMOS fingers at tt. gamma and the flicker corner agree within 3 % with a direct ``.noise`` run of ten 1 um NMOS fingers and of five 2 um PMOS fingers, which reads the drain across a noiseless resistor at 10 kHz and 100 MHz. A copy of the noise module that takes 2kT for 4kT, made by the deliberate test patch ``tests/cases/noise_half_thermal.patch``, fails that check. At ss_hot the white density of a direct run agrees within 5 % with 4kT gamma gm, with gamma from the noise table and gm from the MOS table, and ``id_w`` and ``gm_id`` of every noise table at tt and ss_hot equal those of the MOS table at every shared point within 0.1 %.
