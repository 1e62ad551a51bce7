Sizing engine
=============

The engine predicts what a TIA sizing does at every corner without running ngspice. It reads the lookup tables under ``build/lut/``, solves the DC levels of the circuit, assembles its small-signal network from the stage models below, and finds the transimpedance, bandwidth, peaking, input impedance and input-referred noise from that network numerically. You run it with

::

   bin/vicsize predict tia [-sizing design/tia.sizing.tcl] [-wiring design/tia.wiring.tcl|none] [-corner NAME]

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - ``-sizing``
     - ``design/tia.sizing.tcl``
     - sizing file to evaluate
   * - ``-wiring``
     - ``design/tia.wiring.tcl``
     - wiring table of the last extraction, or ``none`` for the schematic
   * - ``-corner``
     - every corner
     - one corner of the configuration
   * - ``-config``
     - ``signoff/rx.toml``
     - configuration whose corners are evaluated
   * - ``-tables``
     - ``build/lut``
     - folder of the lookup tables

Every corner is evaluated at 0 and 100 uA of DC photocurrent. A missing or garbled table, sizing file or wiring table stops the command with an error that names the file, and nothing is printed before the error.

Report
------

The report has four parts. The figures table gives, for each corner and level, the figures of the ac, noise and op benches, and a ``*`` marks the worse level of each figure as the benches pick it: the lower transimpedance, bandwidth and IN margin, and the higher peaking, input impedance, noise and supply current.

.. list-table::
   :header-rows: 1

   * - Column
     - Figure
   * - ``zt_dbohm``
     - ``|v(OUT)/Iph|`` at 10 MHz
   * - ``bw_ghz``
     - first frequency 3 dB under the 10 MHz value, scanned from 1 MHz at 20 points a decade and bisected in log frequency
   * - ``peaking_db``
     - the highest transimpedance of the sweep over the 10 MHz value
   * - ``zin_ohm``
     - magnitude of the cell's input impedance at ``bw_ghz``, photodiode removed
   * - ``pole_in_ghz``
     - first frequency 3 dB under the 10 MHz value of ``|v(IN)/Iph|``
   * - ``irn_pa``
     - input-referred noise current averaged from 1 MHz to the level's own ``bw_ghz``
   * - ``idd_ma``
     - current from VDD, the IBIAS reference included
   * - ``margin_mv``
     - DC level of IN over the vdsat of M1

The stage table prints the closed-form figures of the equations below, and the device tables give every device's current, gm, gmb, gds, capacitances and averaged noise share, with the DC levels and branch currents of each level. The last part gives each corner's predicted eye (see Eye opening), judged against the eye-opening row of the configuration.

Device models
-------------

MOS currents and small-signal values are interpolated in the tables at each device's own VGS, VDS and VSB. The drain current is interpolated in its logarithm, because it is exponential in VGS below strong inversion, and the other columns linearly. A finger width between the tabulated 1 and 2 um blends the two tables. The gate capacitors CB, C8 and CF1 to CF7 are longer than the tables reach, so their capacitance is the 1 um value plus the area slope between 0.5 and 1 um times the extra length. The filter resistors RF1 to RF7 take the channel conductance of the 1 um table at VDS = 50 mV, scaled by their length. An rppd is the sheet resistance of its table times its squares, plus 70 Ohm um over its width for the two heads of the PDK model.

The npn is taken from its table at its VBE and VCE. The table's gm is the terminal gm of the device with its series resistances, so the engine's hybrid-pi puts rb and re in series with an intrinsic transconductance

.. math::

   g_{m,i} = \left( \frac{1}{g_m} - r_e - \frac{r_b}{\beta + 1} \right)^{-1}

with Cpi, Cmu, Ccs and go from the same table row.

MOS drain noise is :math:`4kT\gamma g_m (1 + f_c/f)`, with gamma and the flicker corner from the noise tables of the same device, corner and bias. The npn has collector and base shot noise, and rb and re their thermal noise. Resistors and the MOS filter resistors have :math:`4kT/R`.

Operating point
---------------

Each mirror's current is taken at its own drain voltage. The engine solves the levels in this order, each by a bracketed root search of a fixed step count:

1. NB from the M1R diode at IBIAS.
2. PREF, PB3 and PB5 from MB into the MP0 diode.
3. G7R and G7 from MN7 into MC with R7 in its source.
4. B, IN and V1 together: IN balances M1 against the emitter current and the photocurrent, B balances RB against MBB and the base current, and V1 balances M3 against Q1's collector and the M4D diode. V1 is repeated until it moves less than 1 uV.
5. X and OUT together: OUT balances M7 against the M8 diode, and X balances M5 against M4 and M7.

Stage equations
---------------

The equations are those of the reference paper, *A Low-Power CMOS Optical Communication Front-End Using a Three-Stage TIA for 5Gb/s Applications*, section 2 for the stages and section 4 for the noise. The paper's input device is a common-gate NMOS (its M2). Here it is the common-base npn Q1, the collector node is loaded by the M4D diode instead of a current source, and M4 mirrors that diode, so several equations change.

.. list-table::
   :header-rows: 1

   * - Paper
     - Engine
     - Why it changed
   * - (1) :math:`R_{in} = 1/(g_{m2} + g_{mb2})`
     - :math:`R_{in} = r_e + 1/g_{m,i} + (r_b + Z_B)/(\beta + 1)`
     - the npn's re and rb are a third of Rin at these currents, and the base node B is decoupled by CB and RB, not grounded
   * - (2), (3) :math:`C_{in} = C_{pd} + C_{gd1} + C_{gs2} + C_{sb2}`
     - :math:`C_{in} = C_{pd} + C_{gd1} + C_{db1} + C_{\pi} + C_{w,IN}`
     - Cpi takes the place of the input device's Cgs and Csb, and the wiring of IN is added
   * - (4) common gate, common source, common gate
     - :math:`Z_t = \alpha \frac{g_{m4}}{g_{V1}} \frac{g_{m7} + g_{mb7} + g_{ds7}}{g_{m7} + g_{mb7} + g_{ds7} + g_{ds4} + g_{ds5}} R_{out}`
     - the collector current goes into the M4D diode (:math:`g_{V1} = g_{m4D} + g_{ds4D} + g_{ds3} + g_o`), so the common source stage is a current mirror of gain about k, and M7's source sees the fold node
   * - (5) :math:`Z_{D2} = (R C_{gs8} s + 1)/(g_{m8} + C_{gs8} s)`
     - the same, with :math:`C_{gs8} + C_8 + C_{w,G8}` for :math:`C_{gs8}`
     - C8 lets a shorter R8 give the same inductance
   * - (6), (7) output resistance
     - :math:`R_{out} = (g_{m8} + g_{ds8} + 1/r_{up})^{-1}`, :math:`r_{up} = r_{o7} (1 + (g_{m7} + g_{mb7}) / (g_{ds4} + g_{ds5}))`
     - the paper's :math:`r_{o6}` is the fold node's resistance, set by M4 and M5
   * - (8) output pole
     - :math:`1/(2\pi R_{out} C_{out})` with the load and the OUT wiring in :math:`C_{out}`
     - the 50 fF load is part of the bench
   * - (9) :math:`f_{-3dB} = (g_{m2} + g_{mb2})/(2\pi C_{in})`
     - not used
     - the input pole is not dominant here (at tt the V1 pole is near 4.6 GHz and the input pole near 9.5 GHz), so the bandwidth is found from the assembled response
   * - (10), (11) first stage :math:`I_{n,M1}^2 + I_{n,M3}^2`
     - :math:`I_{n,M1}^2 + I_{n,M3}^2 + I_{n,M4D}^2`
     - M4D's noise enters V1 like the signal current
   * - (12), (13) second stage
     - :math:`(I_{n,M4}^2 + I_{n,M5}^2) / (\alpha g_{m4}/g_{V1})^2`
     - both devices drive the fold node X
   * - (14), (15) third stage
     - :math:`(I_{n,M8}^2 + 4kT R_8 g_{m8}^2) / (Z_t/R_{out})^2`
     - R8's voltage noise reaches the gate of M8 at low frequency

The stage figures are printed as a check on the assembled response, and no predicted figure comes from them.

Assembled response
------------------

Every device is stamped into one nodal admittance matrix :math:`G + j\omega C` over the nets that are not at AC ground (VDD and VSS are): the MOS with gm, gmb, gds and its four capacitances, the npn as the hybrid-pi above with its internal base and emitter nets, the resistors, the gate capacitors, the 160 fF photodiode, the 50 fF load and the wiring capacitance of each net from the wiring table. The matrix is solved by complex Gaussian elimination with partial pivoting. The photocurrent enters IN, so the forward solution gives the transimpedance and ``v(IN)/Iph``. The adjoint solution (the transposed matrix with a unit current at OUT) gives the transimpedance from every net to OUT at once, so each noise source is carried to the output and referred back to the input by the transimpedance at that frequency. The Miller coupling of M4's Cgd, the feedback of M7's gds and the active inductor's zero are therefore all in the response.

Eye opening
-----------

The engine also predicts the vertical eye of the eye-opening row: PRBS7 (x^7 + x^6 + 1, seed 127) at 5 Gb/s between 0 and 100 uA, with linear edges of 30 ps from 10 % to 90 %, and the input-referred noise. It works from the two evaluations of a corner, so you pass the evaluations that you already hold to ``vicsize::eye::predict``, and it evaluates both levels itself only when you pass none. ``vicsize::eye::report`` prints one line per corner and judges the opening against the minimum of the eye-opening row, which it reads from ``signoff/rx.limits.toml``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``opening_mv``
     - the noiseless eye less 2 x 2.9 times ``sigma_mv``
   * - ``noiseless_mv``
     - lowest '1' sample less highest '0' sample at the best phase
   * - ``swing_mv``
     - difference of the DC levels of OUT at 0 and 100 uA
   * - ``isi_mv``
     - ``swing_mv`` less ``noiseless_mv``
   * - ``sigma_mv``
     - rms output noise
   * - ``phase``
     - best sampling phase, in bits from the start of the bit's edge
   * - ``level``
     - the photocurrent level whose dynamics gave the narrower eye

Each level's network is stepped by the trapezoidal rule at 6.25 ps (32 steps a bit), with its matrix factored once. One run from a kick at IN gives the ramp response, normalised to the DC transimpedance, and the integral of ``|Zt(f)|^2`` from 0 to infinity, which the run's sum of squares gives exactly at any trapezoidal step. The run stops when the response has stayed within 1e-4 of its last value for two bits, and it fails when that takes more than 64 bits. The response to the pattern is the sum of the edge responses over the periodic pattern, sampled at every step from 0 to 2 bits after each edge starts. The samples are mapped onto the DC levels of OUT, so the sign of the output is taken from them, and DC levels that move against the small-signal transimpedance stop the prediction. The narrower eye of the two levels' dynamics is kept. The noise is the larger ``irn_pa`` of the two levels times the root of the larger ``|Zt|^2`` integral.

The bias filters carry about 1.7 % of the DC transimpedance below 1 MHz. They see only the pattern's mean, so that share closes the eye and is counted in ``isi_mv``. Note that the input-referred density is held at its average from 1 MHz to f-3dB over the whole band, and that the photocurrent's own shot noise is left out.

``tests/eye.test`` holds the noiseless eye within 15 % of a PRBS7 transient in ngspice (``tests/cases/eye_transient.spice``, the ac bench's fixture with a PWL photocurrent, steps of at most 1 ps read on a fixed 1 ps grid) at tt and ff_cold on two schematic netlists. The first is the committed sizing. The second is a high-peaking sizing (``tests/cases/eye_peaking.sizing.tcl``), the sizing committed at commit fb9a18c with C8 and R8 both 5 um long, which the test emits and netlists with xschem. The transient's eye is measured over one pattern period after 20 bits at the same phases. At commit fc8b9f0 (``tclsh tests/all.tcl tests/eye.test``) the figures are:

.. list-table::
   :header-rows: 1

   * - Sizing
     - Corner
     - Engine peaking
     - Engine, noiseless
     - Transient
     - Error
     - Engine, with noise
   * - committed
     - tt
     - 4.26 dB
     - 50.31 mV at 0.969 bits
     - 50.61 mV at 0.656 bits
     - -0.6 %
     - 45.73 mV
   * - committed
     - ff_cold
     - 4.96 dB
     - 44.55 mV at 1.094 bits
     - 45.35 mV at 0.531 bits
     - -1.8 %
     - 40.15 mV
   * - high-peaking
     - tt
     - 7.06 dB
     - 46.71 mV at 1.094 bits
     - 48.22 mV at 1.031 bits
     - -3.1 %
     - 41.13 mV
   * - high-peaking
     - ff_cold
     - 7.81 dB
     - 43.38 mV at 0.969 bits
     - 43.65 mV at 0.750 bits
     - -0.6 %
     - 37.99 mV

The peaking is the engine's ``peaking_db`` at the worse level, without wiring. The same run gives 451.5 Ohm at tt and 411.9 Ohm at ff_cold from the ac bench on the committed sizing's netlist and 468.7 and 419.6 Ohm on the high-peaking one, so the transient's eye is 1.12 and 1.10 times 100 uA times the bench transimpedance on the committed sizing, and 1.03 and 1.04 times on the high-peaking one. In that run the prediction takes 34 to 59 ms a corner once both evaluations are done.

The prediction is used only up to the peaking at which it has been compared. ``vicsize::eye::peaking_limit`` holds 7.80 dB, the high-peaking sizing's 7.809 dB at ff_cold rounded down to 0.01 dB. ``vicsize::eye::figures`` refuses a pair of evaluations whose worse ``peaking_db`` lies above the limit, with an error that begins with ``refused:`` and names the peaking, its level and the limit, so such a candidate is treated as one that leaves a table. The high-peaking sizing is itself refused at ff_cold for this reason. The test fails when the limit lies above the largest peaking whose comparison held within 15 % in the same run, so you must add a comparison at a higher peaking before you raise the limit.

The noise sigma is compared at tt on the committed sizing's schematic netlist with the output noise of ngspice's ``.noise`` analysis (``tests/cases/eye_noise.spice``, the ac bench's fixture, 100 points a decade from 1 MHz to 50 GHz at 0 and 100 uA). The test integrates ``onoise_spectrum`` as a power of the frequency over each interval, as ngspice does, and holds ``sigma_mv`` within 20 % of the larger rms of the two levels. The integration is checked against a 1 kOhm, 1 pF RC at 27 C (``tests/cases/eye_noise_rc.spice``), whose band holds 99.4 % of kT/C, and against ngspice's ``onoise_total``. The same run gives:

.. list-table::
   :header-rows: 1

   * - Case
     - Integrated
     - ngspice ``onoise_total``
     - Reference
     - Error
   * - RC
     - 64.178 uV
     - 64.178 uV
     - kT/C over the band, 64.180 uV
     - 0.0 %
   * - tt, 0 uA
     - 0.8237 mV
     - 0.8237 mV
     -
     -
   * - tt, 100 uA
     - 0.8618 mV
     - 0.8618 mV
     - engine ``sigma_mv``, 0.789 mV
     - -8.4 %

Worst-corner solve
------------------

``make size`` runs the solve, which chooses the TIA sizing. You can also run it directly:

::

   bin/vicsize size tia [-out build/sizing/tia.sizing.tcl] [-wiring design/tia.wiring.tcl] [-count 400] [-seed 2]

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - ``-out``
     - ``build/sizing/tia.sizing.tcl``
     - sizing file to write
   * - ``-wiring``
     - ``design/tia.wiring.tcl``
     - wiring table of the last extraction
   * - ``-config``
     - ``signoff/rx.toml``
     - corners and rows
   * - ``-crossings``
     - ``signoff/rx-crossings.toml``
     - range crossings at which the best candidates are ranked
   * - ``-tables``
     - ``build/lut``
     - folder of the lookup tables
   * - ``-count``
     - 400
     - candidates of the coarse sample and the walks together
   * - ``-seed``
     - 2
     - seed of the sample and the walks

The netlist and the layout are drawn from the committed ``design/tia.sizing.tcl``. A ``rebuilt`` entry of ``signoff/rx.toml`` holds it equal to ``build/sizing/tia.sizing.tcl``, so after a change to the engine, the tables or the wiring table you rerun ``make size`` and commit the new file with the wiring table that goes with it.

Design variables
~~~~~~~~~~~~~~~~

The variables are taken on the layout's grid of finger counts and lengths. Every mirror pair keeps one length, so that the tables, not an ideal ratio, give each current at its own drain voltage.

.. list-table::
   :header-rows: 1

   * - Variable
     - Sets
     - Grid
   * - ``nx``
     - emitters of Q1
     - 1 to 3
   * - ``m1``
     - fingers of M1 (2 um), so Ic1 is about m1/2 x IBIAS
     - 12 to 24
   * - ``l1``
     - length of M1, M1R, MB, MN7 and MBB
     - 0.4 to 1 um
   * - ``i4d``
     - I4D = I3 - Ic1, as the fingers of M3 beyond those that carry Ic1
     - 1 to 12
   * - ``l3``
     - length of M3 and MP0
     - 0.2 to 0.6 um
   * - ``m4d``, ``m4``
     - fingers of M4D and M4, so k = m4/m4d
     - 1 to 6, 2 to 14
   * - ``m5``, ``l5``
     - fingers (1.5 um) and length of M5, so I5
     - 10 to 40, 0.2 to 0.5 um
   * - ``m7``, ``l7``
     - fingers (2 um) and length of M7
     - 6 to 24, 0.13 to 0.25 um
   * - ``m8``, ``l8``
     - fingers (2 um) and length of M8
     - 3 to 10, 0.13 to 0.25 um
   * - ``r8``, ``c8``
     - length of R8 (1 um wide) and of C8 (one 2 um finger)
     - 1.5 to 8 um, 0.5 to 5 um
   * - ``rb``, ``r7``
     - lengths of RB and R7 (0.5 um wide), so the levels of B and G7
     - 5 to 12 um, 24 to 63 um

The mirror-gate filters, MC and CB keep the sizes of the first hand sizing.

Score
~~~~~

Each candidate is evaluated at every corner of ``signoff/rx.toml`` at 0 and 100 uA, and the worse level of each figure is kept, as the benches keep it. A sixth corner, ``tt_low``, is tt at the 1.08 V of the Monte Carlo row, read from tt's tables. The rows and their limits are read from ``signoff/rx.limits.toml``: transimpedance, bandwidth, noise, supply current and eye opening at the five corners, and at ``tt_low`` the transimpedance and bandwidth rows that the Monte Carlo row counts. The Monte Carlo row itself is left to ``signoff run``. Each figure is held with the engine's own error on the side that flatters the candidate, as the accuracy test measured it, as margin.

.. list-table::
   :header-rows: 1

   * - Figure
     - Margin
     - Measured error on the flattering side
   * - transimpedance
     - 1 %
     - none: the engine reads it low in all 8 comparisons
   * - bandwidth
     - 2 %
     - none in 8 comparisons; 1.06 % high on the extracted netlist at tt of the first pass of this sizing, which is why the margin is 2 %
   * - noise
     - 8 %
     - 7.76 % low, the extracted netlist at tt
   * - supply current
     - 1 %
     - none: the engine reads it low in all 6 comparisons
   * - eye opening
     - 5 %
     - none: the engine reads the noiseless eye 0.6 % to 3.1 % narrow in all 4 transients
   * - peaking
     - 0.3 dB
     - 0.268 dB low, the high accuracy sizing at 100 uA

``tests/accuracy.test`` (margin-1.x) holds each margin at or above the error that it measures on the flattering side, over every comparison of that figure, and ``tests/eye.test`` (transient-2.x) does the same for the eye. The figures above are from ``tclsh tests/all.tcl tests/accuracy.test tests/eye.test`` at commit fc8b9f0.

The operating constraints are held at both levels of every corner.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Held at
     - Margin as a fraction
   * - IN at least 30 mV over M1's vdsat (DR3)
     - the five corners
     - (V(IN) - vdsat - 30 mV) / 30 mV
   * - M3, M4, M5 and M7 at or above their vdsat
     - the five corners and ``tt_low``
     - (VDS - vdsat) / vdsat
   * - Q1's base-collector forward bias at most 0.35 V, the operating-point table's limit
     - the five corners
     - (0.35 V - VBC) / 0.35 V
   * - every MOS filter capacitor at 85 % or more of its capacitance at full VDD
     - the five corners
     - (C / C(VDD) - 0.85) / 0.85

M1's current against its finger ratio to M1R times IBIAS is printed at every corner and crossing, and it is not held.

A candidate scores as a list, ranked in this order:

1. the count of binding rows and constraints unmet at the five corners and ``tt_low``, fewest first,
2. the count of binding rows missed at the crossings, without the margins, fewest first (only once the crossings are evaluated, see Search),
3. the worst margin of any held row or constraint, largest first,
4. the worst margin of the stretch rows that the engine predicts (peaking and input impedance), largest first, which decides only between candidates whose worst binding margins lie within 1 % of each other.

A stretch row therefore never outranks a binding row. Peaking reaches the binding rows through the eye prediction only, which carries the ringing and the spread of group delay. Predicted peaking above the largest value at which the eye prediction was compared with a transient in ngspice counts as leaving a table (see Eye opening): the solve adds the engine's 0.3 dB peaking error before it compares.

The corners are taken in the order ss_hot, ff_cold, tt, sf, fs and ``tt_low``, and a candidate stops as soon as its score cannot beat the bound of the search, because a further corner only adds misses and lowers the margins.

A candidate that the engine refuses is infeasible and ranks last, with its reason kept. The engine refuses a corner where a device's solved bias lies past its table (npn VCE under 0.1 V, a MOS VSB past 0.6 V, VGS or VDS past the grid, a MOS VDS under 50 mV, the gate of a MOS capacitor or filter resistor past the VGS grid), where a bias lies past the noise tables, where Q1 sits on an npn row without a clean AC reading (``ladder_clean`` under 1, deep in saturation), where M3 supplies less than Ic1 with V1 at ground, so that Q1 saturates, and where a signal branch (Ic1, I4D, I4 or I7) carries under half its 0 uA current at 100 uA. The eye prediction refuses peaking past its compared range and a response at OUT that does not settle within 64 bits. The solve also refuses a filter capacitor whose full-VDD reference, against which its inversion is judged, lies past the VGS grid. An operating point with no solution is infeasible in the same way, while any other failure, such as a garbled table, stops the solve. ``bin/vicsize predict tia`` prints the same reason in place of a refused corner's figures, for example::

   ff_cold  refused: M7 leaves its table at vsb 0.409 V at ff_cold, 100 uA

The solve reads the wiring of the signal nets IN, V1, X, OUT and G8 only, each rounded to 4 fF. The bias nets carry filter capacitors of picofarads, so their wiring moves no figure, while the router changes it by several femtofarads from one sizing to the next. A layout change of a femtofarad or two on a signal net then leaves the search unchanged, so that size, draw, extract and size again settle on one sizing. Note that the rounding can move V1's capacitance by up to 2 fF of its 45 fF to 50 fF, which is more than the 2 % bandwidth margin covers.

Search
~~~~~~

The search starts from the first hand sizing's point, which is coded in ``lib/vicsize/size.tcl``, so the committed file never feeds the solve. The start is evaluated in full, so that a garbled table stops the solve at once. A quarter of the ``-count`` candidates then form a Latin hypercube sample of the whole design space: the grid of every variable is cut into as many strata as there are samples, and each stratum is used once, drawn by Tcl's ``rand()`` after ``srand`` with the seed. The three best points among the start and the sample then each start a walk, and the walks share the other three quarters of the count. Most points of the sample are refused by the engine or miss many rows, so the walks get the larger share: at seed 2 and 400 candidates a sample of half the count with walks of 66 moves reached 2.85 GHz at ss_hot in the engine, a sample of a quarter with walks of 100 moves 2.97 GHz (both runs with the wiring table of commit 2758bf9 and the bandwidth margin then at 1 %). A walk moves one variable by one grid step, or two variables with a chance of 0.3, and keeps a move when it scores no worse than the current point by more than a threshold, which falls from 0.04 to zero over the walk. A candidate already seen is not evaluated again.

The six best candidates of the search then go to the crossings of ``signoff/rx-crossings.toml``, where every binding row is judged without the margins and a refused crossing misses all of them. Their scores take the count of misses there as the second entry, and the best of the six is written. While the solve runs it prints each candidate that beats every earlier one, and after every 25 candidates the count evaluated and the count that the engine refused. The report gives the count of candidates evaluated and the time per candidate. The same seed, count, tables and wiring table give the same file byte for byte.

When a row or constraint stays unmet, the solve still writes the best point, lists every unmet row with its best value and corner, and exits with status 3. ``make size`` records the status in ``build/sizing/status`` and goes on, so ``signoff run`` ends OPEN on the pending rows. When no candidate at all is accepted by the engine, or on any other failure, such as a garbled or missing table, the solve exits with status 1 and ``make size`` stops and writes no file.

Committed sizing
~~~~~~~~~~~~~~~~

``design/tia.sizing.tcl`` is the solve's output at seed 2 and 400 candidates with the wiring table of its own layout (``bin/vicsize size tia``, commit fc8b9f0: 366 candidates evaluated in 789 s, 2.15 s a candidate, on one core of a machine that ran other jobs). Its header gives the predicted figures at every corner. Against the sizing committed at commit fb9a18c it runs M1 with 16 fingers (8 times IBIAS) and M3 with 21, uses fewer and shorter fingers in M5 (22 at 0.25 um), a wider M8 (9 fingers at 0.18 um), a longer R8 with C8 (4 um and 3 um) for peaking, and RB at 8 um instead of 5 um, which lowers the base of Q1. With the engine's margins taken off it meets every binding row at the five corners except bandwidth, by 0.5 % on noise and 0.2 % on the eye, and the solve exits with status 3 on it.

.. list-table::
   :header-rows: 1

   * - Figure at its worst corner
     - Engine, commit fb9a18c sizing
     - Engine, committed sizing
     - Extracted, committed sizing
   * - transimpedance, ff_cold (dBOhm)
     - 52.20
     - 52.17
     - 52.58
   * - bandwidth, ss_hot (GHz)
     - 2.595
     - 2.882
     - 2.934
   * - noise, ss_hot (pA/sqrt(Hz))
     - 18.74
     - 18.42
     - 19.55
   * - supply current, ff_cold (mA)
     - 1.657
     - 1.502
     - 1.458
   * - eye opening, ff_cold (mV)
     - 41.7
     - 42.2
     - not measured (no eye bench yet)
   * - peaking, ff_cold (dB, stretch)
     - 0.52
     - 4.37
     - 4.49
   * - bandwidth at tt and 1.08 V (GHz)
     - not held
     - 3.562
     - 3.632

The engine's figures of the commit fb9a18c sizing are its header's, predicted with the tables of that commit. The extracted figures are from ``signoff run signoff/rx.toml`` at commit fc8b9f0 (build/signoff/rx-ci/spec/values.csv), and the 1.08 V figure from ``signoff sim signoff/rx.toml ac noise op --corner tt --at vdd=1.08``, where 40 mismatch samples give a bandwidth of 3.466 to 3.843 GHz (sigma 0.107 GHz), so 0.85 of them meet the transimpedance and bandwidth rows.

The solve still leaves six operating constraints unmet: M5 under its vdsat at ss_hot and at ``tt_low`` (3.9 % and 2.3 %), IN 0.7 % short of its 30 mV over M1's vdsat at ff_cold, Q1's base-collector forward bias over 0.35 V at ss_hot and fs (357 and 378 mV), and M3 13.4 % under its vdsat at ``tt_low`` and 100 uA. Each is held, and the search found no candidate that meets them together with the binding rows. M1 runs 5.0 % (ss_hot) to 10.2 % (ff_cold) under its ratio, and 18.4 % under at ``tt_low``.

One pass settles. The solve that wrote this sizing read the wiring table of the commit fb9a18c layout, and the layout of this sizing rounds to the same signal-net wiring (IN 8, V1 16, X 20, OUT 12 and G8 12 fF), so a further pass repeats it.

Holding Q1's base-collector forward bias at 0.35 V costs little in the engine. The same solve with the limit lifted (a scratch run with ``vbc_limit`` set to 10 V, the wiring table of commit 2758bf9, a coarse sample of half the count and the bandwidth margin at 1 %) reached 2.865 GHz at ss_hot, against 2.851 GHz for the run that held it with the same settings, and it then sat at 396 mV (ss_hot) and 409 mV (fs). This comparison was made in the engine only, not in ngspice.

Open bandwidth row
~~~~~~~~~~~~~~~~~

The bandwidth row is not met at ss_hot: 2.934 GHz after extraction against 3.5 GHz. It is not called out of reach, because the change of circuit at the nodes that limit it, a DC photocurrent cancellation at the input and a faster V1 node, is the next step (design review DR25 and DR28). ``bin/vicsize predict tia`` names the two limits in its stage table at ss_hot:

.. list-table::
   :header-rows: 1

   * - Level
     - Bandwidth
     - Q1's input resistance
     - Input pole
     - V1 pole
     - Output pole
   * - 0 uA
     - 3.366 GHz
     - 121 Ohm
     - 6.34 GHz
     - 2.35 GHz
     - 5.16 GHz
   * - 100 uA
     - 2.884 GHz
     - 164 Ohm
     - 4.74 GHz
     - 3.26 GHz
     - 3.69 GHz

At 0 uA the V1 node limits: its pole at 2.35 GHz is the lowest, and the peaking from R8 and C8 lifts the bandwidth over it. At 100 uA, the level that gives the worse figure, Q1 loses 29 % of its current (341 to 243 uA), its input resistance rises by a third and the input pole falls to 4.74 GHz, while I7 falls to 58 % of its 0 uA current and the output pole to 3.69 GHz. Raising the V1 pole alone therefore cannot close the row: the 100 uA level must stop taking Q1's current first.

The earlier attempts, made before the repair of the solve and the tables, reached at most 3.05 GHz at ss_hot without the operating constraints and 2.64 to 2.86 GHz with them. They are kept here as they were run:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Run
     - Best bandwidth at ss_hot
   * - The old solve (a walk of 400 moves from one start) over the whole design space at seeds 1, 2 and 3
     - ``bin/vicsize size tia -count 400 -seed N`` with the hand sizing's wiring table, commit 9d952b9
     - 2.55, 2.55 and 2.58 GHz, with noise held at the limit less the engine's error
   * - A sweep of the gain chain (I4D, M4D, M4, R8, M8) around the start point at ss_hot, with the saturation constraints not held
     - a scratch script over ``vicsize::size::corner``, 162 points
     - 3.05 GHz at 18.1 pA/sqrt(Hz), with M5 and M7 under their vdsat and 1.8 dB of peaking
   * - The old solve with the wiring of IN, V1, X and OUT at the layout's targets (8, 8, 12 and 10 fF)
     - ``bin/vicsize size tia -wiring W`` with a copy of the wiring table, commit 6dae920
     - 2.64 GHz
   * - Source degeneration of M3 (50 to 150 mV) with its own reference leg, in ngspice on a copy of the schematic netlist with the wiring as lumped capacitors; scratch scripts, not committed
     - ``reference::bench`` on the copy, commit 6dae920
     - 2.79 to 2.86 GHz at equal noise, at the cost of the supply current or the peaking at ff_cold and of M3 under its vdsat at 100 uA

Accuracy
--------

``tests/accuracy.test`` evaluates three sizings of ``tests/cases/`` (``accuracy_low``, ``accuracy_nominal`` and ``accuracy_high``, at about 0.7, 1 and 1.3 times the signal currents) at tt on the schematic, with no wiring, and runs the same sizings through ``benches/tia_reference.spice`` in ngspice at both photocurrent levels. The nominal sizing is the first hand sizing, which is also the start point of the solve. No search is run. The test then runs the ac and noise benches on the extracted netlist of the committed sizing and compares them with the engine's figures for that sizing and its wiring table. The largest errors at commit fc8b9f0 (``tclsh tests/all.tcl tests/accuracy.test``) are:

.. list-table::
   :header-rows: 1

   * - Figure
     - Bound
     - Largest error
     - Where
   * - gm of Q1 (intrinsic), M1, M3, M4D, M4, M5, M7, M8
     - 10 %
     - +5.4 %
     - M4D, low, 0 uA
   * - Q1's emitter input resistance at 10 MHz and 3.5 GHz
     - 10 %
     - -2.3 %
     - 10 MHz, high, 100 uA
   * - Ic1, I4, I7
     - 10 %
     - +8.3 %
     - I4, low, 0 uA
   * - gmb of M7
     - 30 %
     - -1.7 %
     - nominal, 100 uA
   * - pole of v(IN)/Iph
     - 30 %
     - +4.6 %
     - high, 100 uA
   * - transimpedance
     - 30 %
     - -1.1 %
     - high, 100 uA
   * - f-3dB
     - 30 %
     - -7.5 %
     - high, 100 uA
   * - noise averaged to f-3dB
     - 20 %
     - -2.8 %
     - low, 0 uA
   * - three largest device shares
     - 30 %
     - +7.3 %
     - R8, high, 100 uA
   * - input impedance at f-3dB
     - 30 %
     - +2.5 %
     - low, 0 uA
   * - peaking
     - 0.5 dB
     - -0.27 dB
     - high, 100 uA
   * - supply current
     - 10 %
     - +1.3 %
     - nominal, 0 uA
   * - transimpedance and f-3dB of the extracted netlist, with the wiring table
     - 30 %
     - -3.8 % and -1.7 %
     - committed sizing, worse level, tt and ss_hot
   * - noise of the extracted netlist, with the wiring table
     - 20 %
     - -7.8 %
     - committed sizing, worse level, tt

The I4 error comes from I4D = I3 - Ic1, a small difference of two large currents, which carries the engine's error of about 1.7 % in I3 several times over. The peaking is low by up to 0.27 dB, and ngspice's noise includes the channel noise of the MOS gate capacitors (C8 gives up to 7 (pA)^2/Hz), which the engine leaves out. The engine puts C8 in as a plain capacitor.

The test's comments work the transimpedance, the V1 pole and Q1's input resistance of the nominal sizing at tt and 0 uA from the table values that the engine used, and hold the engine within 5 % of that arithmetic (hand-1.2). The same comments work the fold-node pole, the inductor zero and the output pole of the stage table (hand-1.3). The stage table's transimpedance and input resistance are held within 10 % of the assembled response, its input pole within 30 % of ngspice, and its noise sum within 20 % of the assembled density from 200 to 300 MHz (stage-1.1 and stage-1.2). They also work how far each planted engine fault moves its own figure. ``engine_no_body_effect`` sets every gmb to zero, which the gmb row of M7 sees as -100 %. ``engine_double_cap`` counts every capacitance at IN twice, which moves the input pole by about -48 %. Both are ``[[fault]]`` entries of ``signoff/rx.toml``, so every ``signoff run`` checks that the accuracy test catches them.
