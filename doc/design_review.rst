Design review findings
======================

The architecture was reviewed before any design work, by working concrete cases through it at the worst corner with the kit's models. Each row below is one case that broke the plan, with its severity, the fix now in the architecture and the test or run that covers it. When you change the sizing, a bench, a fault or the layout, find the rows that touch it and check that their covering test still runs and passes. A cover marked as built runs in this release (the TIA spine, from the repository build to sign-off in CI). A cover that is not built yet names the step that builds it, and its row stays open until then.

Rows DR1 to DR12 come from the review of the architecture, rows DR13 to DR22 from its later findings on the first build, the TIA spine at commit 2f0f56a, and on the changed architecture, and rows DR24 to DR27 and DR33 from its review of the worst-corner solve at commit fb9a18c. Row DR34 comes from findings on the documents at commit 3f3de66. Rows DR23 and DR28 to DR32 of that review belong to the LA cell and to the reworked input stage, which are not built yet; they get their rows with the steps that build them. The measured and calculated figures in the failing-case and fix columns are quoted from the review (Design review of the architecture, and its section Findings after the first build), where they came from hand calculations, short single-device ngspice runs and studies of the spine. Limits, targets and sizes are the architecture's. A figure in the last column names the commit and the command that made it.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run, and its state
   * - DR1
     - A DC photocurrent of 100 uA lowers Ic1, so M4 takes k x 100 uA more and M7 and M8 lose it. At Zt = 684 Ohm and a gm/ID of 8 to 10 in M8, M7 loses 56 % to 78 % of its current, and it cuts off at 128 uA to 178 uA of DC input. With Nx = 1 the input pole at ss_hot drops from 6.5 to 4.6 GHz on '1' bits.
     - high
     - The engine holds every branch at or above half its quiescent current at 100 uA and ss_hot (I7 at least 2 k alpha x 100 uA). The ac and noise benches run at 0 and 100 uA DC and print the worse figure.
     - Built in part. benches/tia_ac.spice and benches/tia_noise.spice run at 0 and 100 uA at every corner of ``signoff run``. benches/tia_op.spice runs the operating point at 0, 100 and 150 uA and prints V(X), V(OUT) and I(M7) at each level, and I7(100 uA)/I7(0 uA) as ``i7_ratio_100``. I(M7) is the sum of the drain currents of M7's fingers, which ``vicsize fingers`` finds by their nets, so it reads the same device on the schematic and on the extracted netlist (tests/benches.test rows op-1.x and op-2.1, tests/fingers.test). At commit ad9118a, ``signoff sim signoff/rx.toml op`` on the extracted netlist gives ``i7_ratio_100`` from 0.595 (fs) to 0.633 (sf), 0.629 at ss_hot, and I(M7) at 150 uA from 167 uA (fs) to 198 uA (sf), 182 uA at ss_hot, so M7 keeps more than half its current at 100 uA and does not cut off at 150 uA. The worst-corner solve holds I7 at 100 uA at or above half its quiescent value at ss_hot (``vicsize size tia``, 0.63 for the committed sizing at commit 6dae920).
   * - DR2
     - A half_input_bias patch that halves M1 alone moves I3 - Ic1 by half of Ic1, starves M7 and kills the output. A bandwidth measurement that finds no crossing then voids the run, and signoff counts a crash as a fault that was not caught.
     - high
     - The patch halves Q1's emitter current and lowers M3 by the same current, so only the input pole moves. Every bench prints a figure for a dead output.
     - Built in part. Every bench prints a figure for a dead output, and the -3 dB frequency falls back to the sweep start with a note (tests/benches.test). tests/faults/half_input_bias.patch halves M1's fingers (16 to 8) and takes the same eight fingers out of M3 (21 to 13) in the committed sizing. Its row, bandwidth, does not pass on the clean design, so the fault cannot be caught yet and is not a ``[[fault]]`` entry (``vicsize:fault:half_input_bias`` in signoff/pending).
   * - DR3
     - With IN at 0.15 V, M1 is below its PSP Vdsat, which is at least 0.148 V at 125 C in any inversion and 0.19 V for an M1 of 8 pA/sqrt(Hz) at ss_hot. M1 then carries only 0.62 to 0.85 of its ratio to M1R (0.64 at L = 0.13 um). Ic1 is no longer a ratio of IBIAS, and the engine fails its own 10 % gm check on a clean copy.
     - high
     - The IN target is Vdsat plus 30 mV at every corner (0.2 V to 0.27 V). M1R runs at M1's drain voltage, or the engine reads each mirror's current from the tables at its real VDS. Mirror currents are checked in the accuracy test at 10 %.
     - Built in part. The engine takes every mirror's current from the tables at its own drain voltage, and ``vicsize predict tia`` prints the margin of IN over the vdsat of M1 at every corner and level. tests/accuracy.test holds Ic1, I4 and I7 within 10 % of ngspice at three sizings (rows accuracy-3.x). At commit 4b54b18 the largest error is +8.3 % on I4 at the low point and 0 uA, because the engine's I3 is about 1.7 % high and I4D = I3 - Ic1 carries that error several times over. The worst-corner solve (``vicsize size tia`` in lib/vicsize/size.tcl, run by ``make size``) holds IN at least 30 mV over the vdsat of M1 at every corner and both levels, and at commit fb9a18c ``bin/vicsize predict tia`` gives the sizing committed then 58 mV at ff_cold, its least. The sizing of commit fc8b9f0 reaches 29.8 mV at ff_cold, 0.7 % short, and the solve lists it as an unmet constraint. The op bench does not print M1's vdsat yet, so the margin is not measured after extraction and ``vicsize:op:in_margin`` stays open.
   * - DR4
     - At -40 C and 1.08 V, VBE is 0.88 V to 0.89 V. The Q1 base then needs about 1.05 V, which leaves 30 mV for its bias leg. No corner, crossing or Monte Carlo run covered cold at low supply.
     - high
     - Crossings at ss and ff, -40 C and 1.08 V are added. The base leg sits near VDD, since the base draws below 1 uA. A miss at either crossing is mended or listed in signoff/pending.
     - Built, outside CI. ``make crossings`` runs the ac, noise and op benches at both crossings on the extracted layout. At commit 3f3de66 ss_cold_low misses the bandwidth row (3.38 GHz), listed as ``rx-crossings:spec:bandwidth`` in signoff/pending, and ff_cold_low meets the transimpedance, bandwidth, noise and supply-current rows.
   * - DR5
     - engine_double_cap passed the accuracy test. When the input pole is not dominant, a doubled C_IN moves f-3dB by only 15 % to 22 % and leaves gm and Zt alone, which is within the 30 % bound. engine_no_body_effect moves gm + gmb of M7 by only 12 % to 14 % (gmb/gm of 0.14 to 0.16 at VSB = 0.3 V), so an honest 2 % error can hide it under a 10 % bound.
     - high
     - The accuracy test adds the pole of v(IN)/Iph within 30 %, which the patch moves by 50 %, and the gmb of M7 alone within 30 %, which the patch moves by 100 %. The test comments carry the hand calculation.
     - Built. tests/accuracy.test compares the pole of v(IN)/Iph (accuracy-5.x) and the gmb of M7 on its own (accuracy-4.x) at three sizings, and its comments give the hand calculation of each patch. Both faults are ``[[fault]]`` entries of signoff/rx.toml whose command runs the accuracy test, and ``signoff run signoff/rx.toml --only faults`` at commit 4b54b18 shows both caught: the patched pole is 47 % to 48 % low and the patched gmb 100 % low. The pole moves by 1.6 times its bound, not twice, and f-3dB moves by about 19 %.
   * - DR6
     - The VBIC card's re of 7.13 Ohm x 4/Nx raises Q1's emitter input resistance at 3.5 GHz to 114 Ohm (Nx = 1) and 95 Ohm (Nx = 2) at 0.35 mA and tt, and to 130 Ohm (Nx = 1, 0.315 mA) at ss_hot, against Vt/Ic = 74 Ohm. With about 190 fF at IN the input pole at ss_hot is 5.7 to 6.5 GHz rather than 2.5 x f-3dB, and Ic1 = 0.2 mA leaves 2.1 to 3 GHz on '1' bits.
     - high
     - The 2.5 x rule is dropped. The npn table carries re, rb and the emitter admittance, and the engine solves Q1 at both photocurrent levels. The budget starts at Nx = 2 and about 0.45 mA.
     - Built. The ac bench runs at ss_hot with 100 uA DC, and the hand sizing uses Nx = 2 at about 0.45 mA. The engine puts the table's re and rb in series with an intrinsic gm, which matches ngspice's intrinsic gm of Q1 within 0.5 %. tests/accuracy.test holds the real part of Q1's emitter impedance at 10 MHz and 3.5 GHz within 10 % at three sizings (accuracy-2.x, at most 2 % off at commit 4b54b18), and hand-1.2 works it by hand at one point.
   * - DR7
     - The noise budget does not close. At ss_hot the hand sum is 463 (pA)^2/Hz (21.5 pA/sqrt(Hz)) against 400. A MOS resistor for a second zero at V1 takes 142 of it and R8 about 62, and mirror filters of 0.25 pF contribute four times their 1 pF share.
     - high
     - V1 has no zero. Mirror filters are at least 1 pF with corners at or below 100 kHz. The engine prints each device's share and holds the schematic total to 18 pA/sqrt(Hz).
     - Built in part. The topology in lib/vicsize/tia.tcl has no zero at V1, and tests/filters.test holds the corner of each of the four mirror filters at or below 100 kHz at the five corners (DR17). ``vicsize predict tia`` prints every device's averaged noise share, with MOS drain noise from the noise tables. tests/accuracy.test compares the total within 20 % and the three largest shares within 30 % with ngspice's own per-device contributions at three sizings (accuracy-7.x and 8.x). At commit 4b54b18 the totals are within 2.8 % and the top shares within 7.3 %. The worst-corner solve (``vicsize size tia``) holds the engine's noise at every corner within the 20 pA/sqrt(Hz) of the noise row less the engine's 8 % error, which is 18.5 pA/sqrt(Hz), and does not hold the schematic total to 18 pA/sqrt(Hz). At commit fb9a18c the committed sizing gives 18.78 pA/sqrt(Hz) on the schematic at ss_hot (``signoff sim signoff/rx.toml noise --schematic --corner ss_hot``) and 18.72 pA/sqrt(Hz) in the engine at ss_hot and 0 uA (``bin/vicsize predict tia``), so it misses both 18 pA/sqrt(Hz) and the solve's own margin.
   * - DR8
     - A 40 mV eye from 100 uA needs 400 Ohm with no ISI or noise. ISI of 1.5 % to 2.3 % and 2 x 2.4 to 2.9 sigma of 1.26 uA rms noise raise that to about 440 Ohm (52.9 dBOhm). A candidate at 51 to 52 dBOhm passes the transimpedance row yet opens only 29 mV to 34 mV, and the engine had no eye model.
     - high
     - The engine predicts the eye at every corner and both photocurrent levels and holds it at 40 mV with margin (about 53 dBOhm).
     - Built in part. ``vicsize::eye::predict`` gives the eye of a corner from its evaluations at 0 and 100 uA, and tests/eye.test holds its noiseless eye within 15 % of a PRBS7 transient in ngspice on the schematic at tt and ff_cold (at commit 4f3a163, 53.72 and 52.44 mV against 53.88 and 52.56 mV). The solve holds the eye at 40 mV with a 5 % margin at every corner. tests/size.test eye-1.x evaluates a 51.5 dBOhm candidate at tt, which passes the transimpedance row with a 36.8 mV eye, and the solve ranks it below the start point in both orders. The comparison with the eye bench within 15 % comes with the Emit step.
   * - DR9
     - With an infeasible specification the engine exited without writing a file. ``make test`` stopped before ``signoff run`` and CI went red for a row that was only pending, or the build fell back to an old sizing file.
     - medium
     - The engine writes the complete best candidate, names each unmet row and exits with a distinct status. The build and signoff go on to an OPEN verdict.
     - Built. ``vicsize size tia`` writes the best candidate, lists every unmet row with its best value and corner, and exits with status 3, which ``make size`` records in build/sizing/status and passes over. tests/size.test infeasible-1.x runs it against a copy of the limits with the noise row at 10 pA/sqrt(Hz): status 3, the noise row named with its best value, the file written in full, and the netlist emitted, netlisted by xschem and compared with it. The committed sizing itself ends with status 3 (bandwidth, noise, eye and M5's saturation at ss_hot), and ``signoff run`` goes on to OPEN.
   * - DR10
     - The LA cell cannot drive a copy of itself. A gain of 12 dB needs the pair's gm at four times the load's. With the whole pair current in the load, the output common mode lands at 0.3 V to 0.47 V, while the next pair and its tail need 0.66 V.
     - medium
     - PMOS bleed sources carry most of the pair current. The engine holds the output common mode at or above the next cell's minimum input at every corner.
     - Not built yet. The la_ac op that prints the second cell's tail VDS at tt, ss_hot and 1.08 V comes with the LA cell step.
   * - DR11
     - ``make test`` ran the tcltest suites before the tables, netlists and extracted views that they read existed, so CI failed on every fresh runner.
     - medium
     - ``make test`` builds in dependency order (tables, sizing, netlists, layout, then signoff and the suites). The model test reads the netlist of ``signoff extract``.
     - Built. ``make test`` builds the lookup tables, the netlists and the layout, runs ``signoff run`` and then the tcltest suites, and tests/char.test reads back every table that ``make char`` built. ``.ci/run`` removes build/ with ``make clean`` and then runs ``make test``, with HOME set to a new empty folder when it is unset or empty. A run of ``git clean -xdf && make test`` is not part of CI.
   * - DR12
     - Current per micron depends on the finger width. At L = 0.13 um and VGS = VDS = 0.6 V, 10 um of width carries 184 uA as ten 1 um fingers, 211 uA as five 2 um fingers and 304 uA as one 10 um finger.
     - high
     - Tables are taken at the finger widths of the layout, and the engine sizes by finger count.
     - Built. ``vicsize char`` writes one MOS table per finger width (1 and 2 um), and tests/char.test holds ID and gm of a table point within 1 % of a direct ngspice op at the same finger width, for ten 1 um NMOS fingers and five 2 um PMOS fingers. At commit 2f0f56a, ``tclsh tests/char.test`` prints 183.7 uA from the table and from the direct op for the ten 1 um NMOS fingers (case mos-1.1). The hand sizing draws M5 with 1.5 um fingers, which no table covers, so the engine must choose 1 or 2 um there.
   * - DR13
     - The noise row is met only because the bandwidth falls short. At ss_hot the extracted TIA averages 19.66 pA/sqrt(Hz) from 1 MHz up to its own -3 dB frequency of 2.51 GHz. With the band edge of the noise bench held at 3.5 GHz, the same netlist averages 22.0 pA/sqrt(Hz), which is over the limit.
     - high
     - The bandwidth and noise rows are closed as one problem, with the engine keeping the noise within its limit when it is averaged up to the f-3dB that the engine itself predicts, at every corner. While the bandwidth row is open, its pending reason names the noise averaged up to 3.5 GHz.
     - Built in part. In signoff/pending, the reason given for the open bandwidth row names the noise averaged up to 3.5 GHz. The engine averages the noise up to its own predicted f-3dB, and tests/accuracy.test compares that with ngspice's average up to ngspice's f-3dB at three sizings. The worst-corner solve (``vicsize size tia``) holds that noise within the limit less the engine's 8 % error at every corner, together with the bandwidth row. At commit fb9a18c ``bin/vicsize predict tia`` gives the committed sizing 18.72 pA/sqrt(Hz) at ss_hot and 0 uA, over the 18.5 pA/sqrt(Hz) that the margin allows, with the bandwidth row open at 2.57 GHz, so the two rows are not closed together yet.
   * - DR14
     - At ss_hot the layout wiring takes about 1.1 GHz of bandwidth. The stacked-row floorplan loads V1 with 18.7 fF, X with 29.7 fF and OUT with 19.3 fF, and about 10 fF of the X figure is coupling to OUT inside the straps of M7. Removing only the extracted capacitance of V1 gains 0.43 GHz, and shorting every wiring resistance gains a further 0.28 GHz (0.17 GHz from the supplies and 0.12 GHz from bias lines of up to 27 kOhm).
     - high
     - A compact floorplan keeps the wiring capacitance after extraction to 8 fF or less on V1 and on IN, 10 fF or less on OUT and 12 fF or less on X. Source and drain stripes are metal1 strapped at the finger ends, the V1 group (Q1 collector, M3, M4D, M4 gate) and the X group (M4 drain, M5, M7) are abutted, and no X and OUT straps are interleaved over M7. Supplies are wide and bias lines short, so that shorting every wiring resistance gains at most 0.1 GHz at ss_hot. The engine adds the wiring capacitance of each net from the last extraction.
     - Built in part. layout/tia.tcl draws the compact floorplan. ``vicsize wiring tia`` reports the wiring capacitance of every net of the extracted netlist (tests/wiring.test), and a ``[[rebuilt]]`` entry in signoff/rx.toml holds the committed design/tia.wiring.tcl equal to the built one. ``layout/short_wiring.tcl`` writes a copy of the extracted netlist in which every wiring resistor is shorted, and tests/netcopy.test case wiring-r-1.1 reruns the ac bench on that copy at ss_hot and holds the gain to 0.1 GHz. At commit 306e6d5, ``make netlist layout wiring`` gives V1 15.78 fF, X 16.06 fF, OUT 9.36 fF and IN 8.42 fF, and wiring-r-1.1 gives 2.801 GHz extracted against 3.044 GHz shorted. V1, X and IN miss their targets and the gain of 0.24 GHz misses its bound, so wiring-r-1.1 is a listed miss and ``vicsize:layout:wiring`` stays open. The layout guide gives the breakdown by device and by net.
   * - DR15
     - The supply-current limit at ff_cold bounds the noise at ss_hot. With 55 uA of IBIAS against 45 uA, the TIA draws about 1.32 times more at ff_cold than at ss_hot, and a design at 1.6 mA in the fast cold corner has only about 1.2 mA to spend on noise in the slow hot one. The best of about 160 schematic candidates with compact wiring stand-ins reached 3.85 GHz and 19.55 pA/sqrt(Hz) at ss_hot, with 1.58 mA and 3.9 dB of peaking at ff_cold. Its noise shares at ss_hot, in (pA)^2/Hz, are 93 for R8, 76 for M3, 44 each for M1 and M5, 43 for M8 and 27 for Q1.
     - high
     - The engine searches I4D = I3 - Ic1 as a variable of its own, k and I5 together under the 100 uA starvation constraint, R8 with a capacitance C8 at G8 (so that a smaller R8 keeps the same inductance) and an optional rppd in the source of M3, which takes about 30 (pA)^2/Hz off the ss_hot noise for about 110 mV of M3 headroom. Each limit is held with the engine's own measured error as margin.
     - Built in part. The solve's variables include I4D as its own variable (the fingers of M3 beyond those that carry Ic1), k as M4 over M4D, I5, R8 and C8, the split of Q1 and M1, and the lengths of M1, M3 and M5. Each limit is held with the engine's measured error as margin, and the report prints the worst-case margin of every row. The recorded attempts, M3 degeneration in ngspice among them (about -28 (pA)^2/Hz and +0.25 GHz at equal noise at a 100 mV drop), and their figures are in the Sizing engine guide (Out of reach). The bandwidth row stays open with 2.60 GHz at ss_hot in the engine and 2.58 GHz after extraction.
   * - DR16
     - ``vicsize::table::mos_width`` can answer on the off-state branch at the cold corners. Asked for 10 uA at a gm/ID of 10 from the ss_cold table of sg13_lv_pmos with 1 um fingers, at L = 0.2 um, VDS = 0.5 V and VSB = 0.2 V, it answers VGS = 0.010 V and W = 3.2e9 um. The solve steps VGS upward and takes the first gm/ID crossing, and below a VGS of 0.12 V the cold tables hold gm/ID values of 0.03 to 10 from the leakage floor of the model. Four of five cold cases tried failed in the same way.
     - high
     - ``mos_width`` searches VGS only above the gm/ID peak, in strong inversion, and stops with an error that names the point when no answer lies there.
     - Built. ``mos_width`` finds the gm/ID peak along VGS and solves only above it. tests/char.test cases grid-3.3 to grid-3.12 hold this point (now VGS 0.689 V and W 1.27 um), one point each at ss_cold and ff_cold for both devices against a direct ngspice run, targets just past the peak, and a small table with its peak at either end. ``vicsize:char:mos_width_cold`` is closed.
   * - DR17
     - CF7 is biased in depletion. With G7 at 0.196 V the NMOS capacitor has 2.23 pF, about half of the 4.36 pF that it has in inversion. RF7 was lengthened to 100 um to hold the filter corner, and the block grew to 7813 um2.
     - medium
     - Each mirror-filter capacitor stays in inversion at all corners. Where its gate sits near ground, a PMOS capacitor tied to VDD is used.
     - Built. CF7 is a PMOS capacitor to VDD. tests/filters.test takes the corners of the four mirror filters from an AC run of the schematic at the five corners (benches/tia_filters.spice), holds each at or below 100 kHz and has a case just past that limit.
   * - DR18
     - Magic extracts no wire resistance up to the terminals of an npn13G2. The wiring resistance on IN (the emitter) and V1 (the collector) is missing from the extracted netlist, so the extracted bandwidth is too good on the two nets that set the input pole and the V1 pole.
     - medium
     - The IN and V1 wires are kept short and wide. The resistance that the extraction leaves out is estimated from sheet resistance and square count, resistors of that value are placed at the Q1 terminals for one measurement of its effect, and both the layout guide and signoff/pending record the gap.
     - Built. ``layout/npn_wires.tcl`` adds the estimated emitter and collector resistance to a copy of the extracted netlist. On commit 306e6d5 the wires come to 15.3 Ohm on the emitter and 25.3 Ohm on the collector with typical values, and they lower the ss_hot bandwidth from 2.801 to 2.735 GHz (``layout/rerun_bench.tcl`` on the ss_hot folder of ``signoff sim signoff/rx.toml ac --corner ss_hot``). The layout guide gives the estimate and the commands, and the reason of ``rx:spec:bandwidth`` in signoff/pending names the gap.
   * - DR19
     - A generator that writes a committed file, such as a sizing engine writing design/tia.sizing.tcl or an emitter writing xschem/, makes a rebuilt check compare the file with itself. If the sizing changes on a fresh clone, nothing notices and the changed sizing is signed off, and a sizing fault's patch may stop applying to it. If the Makefile ignores the engine's exit status so that an unmet row does not stop the build, a crash on a garbled table is hidden as well and the previous sizing goes to sign-off.
     - high
     - Every generator, ``make size`` and the emitter included, writes into build/, while the netlist and layout are built from the committed copies. ``[[rebuilt]]`` entries compare the committed sizing, wiring table and schematics with the fresh output, and the only non-zero engine status that the Makefile lets through is the unmet status 3.
     - Built. ``make size`` writes build/sizing/tia.sizing.tcl and ``make wiring`` writes build/wiring/tia.wiring.tcl, and ``[[rebuilt]]`` entries in signoff/rx.toml compare the committed design/tia.sizing.tcl and design/tia.wiring.tcl with them. The netlist and the layout are drawn from the committed sizing, and the sizing faults patch it. ``make size`` passes over status 3 only, and tests/size.test garbled-1.x feeds it a garbled table, which stops it with the table named and leaves no sizing file. The emitted schematics move into build/ with the emitter step; until then ``make netlist`` writes the committed xschem/tia.sch and xschem/tia.sym.
   * - DR20
     - signoff/rx-crossings.toml includes signoff/rx.toml and so ran under the same run name. ``make crossings`` emptied the run folder that CI and the datasheet read, and a miss at a crossing could only be listed under the ``rx:spec:`` key of its row. That key either hides a CI regression of the row, or fails CI because the row passes in the CI run.
     - medium
     - The run name in signoff/rx.toml carries a variable, ``rx-$set``, and ``make crossings`` gives that variable another value. The crossings then get a run folder and pending keys of their own.
     - Built. In signoff/rx.toml the run is named ``rx-$set`` and ``[vars]`` sets ``set = "ci"``, while ``make crossings`` calls signoff with ``-D set=crossings``. At commit 3f3de66 ``make crossings`` wrote its run into build/signoff/rx-crossings/, and its misses are listed under ``rx-crossings:`` keys in signoff/pending.
   * - DR21
     - As planned, one CI run could search for a sizing about 21 times: in ``make size``, six times in the accuracy test (two blocks at three points each), twelve times more in the two engine faults that repeat that test, and again in the infeasible and eye tests. At an assumed two minutes a search, that takes 42 of the 60 minutes before the Monte Carlo, eye and fault runs.
     - medium
     - CI searches once, in ``make size``. The accuracy test and the engine faults only evaluate sizings that are committed in tests/cases/, and the tests of the search use a small, fixed number of candidates.
     - Built. The solve runs once in CI, in ``make size`` (400 candidates). The accuracy test and the engine faults evaluate the sizings committed in tests/cases/, and tests/size.test runs the solve with 1 and 3 candidates. The closing note of each issue gives the time of every CI stage on 2 cores.
   * - DR22
     - At -40 C and 1.08 V the Q1 base cannot sit high enough for M1. IN falls to 95 mV (ss) and 101 mV (ff) against M1's vdsat of 176 and 188 mV, and M1 carries 275 and 347 uA instead of nine times IBIAS. The gain and bandwidth rows still pass there. At tt the same point's M1 carries 409 uA against 450 uA, 9 % under its ratio.
     - high
     - The engine evaluates the crossings of signoff/rx-crossings.toml as well as the five corners, prints their figures, and ranks a candidate that misses a binding row at a crossing below one that does not. M1's ratio error at the five corners is held within 5 %, and at the cold 1.08 V crossings it is printed.
     - Built in part. The solve takes its six best candidates to the seven crossings, judges every binding row there without margins, ranks by the count of misses after the count of misses at the corners, and prints each crossing's figures with M1's ratio error (``bin/vicsize size tia``). For the committed sizing at commit fc8b9f0 the crossings miss bandwidth and eye at ss_cold_low (3.23 GHz, 37.2 mV), the eye at ff_cold_low (36.9 mV), noise and eye at ff_hot_low (20.65 pA/sqrt(Hz), 39.7 mV) and bandwidth at ss_hot_fast_passives (2.69 GHz), and M1 runs 27.7 % and 29.4 % under its ratio at the cold 1.08 V crossings with IN 82 and 75 mV under its vdsat. M1's ratio error at the five corners is 5.0 % to 10.2 % and is not held (``vicsize:engine:tia`` in signoff/pending). On the extracted layout, ``make crossings`` at commit 3f3de66 misses bandwidth at ss_cold_low (3.38 GHz), ff_hot_low (3.37 GHz) and ss_hot_fast_passives (2.77 GHz) and noise at ff_hot_low (20.85 pA/sqrt(Hz)), and meets the transimpedance, bandwidth, noise and supply-current rows at the other crossings; the eye bench is not built.

   * - DR24
     - The solve held peaking, a stretch row, as a hard constraint and summed its shortfall with the shortfalls of the binding rows. A candidate with 3.9 dB of peaking at ff_cold added a shortfall of 3.2, while a bandwidth 27 % short at ss_hot added 0.27, so the solve kept a 2.6 GHz sizing with 0.5 dB of peaking over a 3.85 GHz one.
     - high
     - The solve ranks the binding rows and the operating constraints first: fewest unmet over the five corners and tt at 1.08 V, then fewest binding rows missed at the crossings, then the largest worst-case margin. The stretch rows only break a tie between margins within 1 % of each other. Peaking reaches the ranking through the eye prediction only.
     - Built. ``vicsize::size::tally`` and ``better`` in lib/vicsize/size.tcl. tests/size.test tally-1.5 scores a candidate that meets every binding row with 2 dB of peaking against one that misses bandwidth with 0.5 dB, with the solve's own ``tally`` and ``better``, in both orders; tally-1.6 ranks a candidate that misses one crossing but meets the five corners over one that misses a corner, in both orders; better-2.1 to better-2.3 hold the 1 % tie from both sides and keep a stretch row from outranking a miss. score-1.1 to score-1.3 run the solve's own ``score`` on the committed sizing over its six corners and hold it to the tally of their results, and to its bound.
   * - DR25
     - The bandwidth row was recorded as out of reach after four attempts that all kept the V1 node as drawn. At ss_hot and 0 uA the V1 pole was 2.37 GHz, 0.76 mS into 51 fF, of which 16.6 fF was wiring against its 8 fF target.
     - high
     - A row is called out of reach only when the engine names the node that limits it and a change of circuit or layout at that node has been tried on the extracted netlist.
     - Open. The reason of ``rx:spec:bandwidth`` in signoff/pending names the V1 node and the 100 uA level as the limits, with the engine's and the extraction's figures. The change of circuit at the input and at V1 is the next step, so the row is not yet called out of reach.
   * - DR26
     - The photodiode (160 fF), the load (50 fF), the bit rate and the photocurrent levels are fixed variables of the engine. A user with a 250 fF photodiode gets a sizing for 160 fF with no warning.
     - medium
     - Each block's operating conditions go into a spec file that ``vicsize size`` and ``vicsize predict`` read, with an option that names it, and a missing or garbled spec stops the command with the file and line.
     - Not built yet (``vicsize:engine:options`` in signoff/pending).
   * - DR27
     - The engine clamped silently at a table edge and predicted a starved branch as if it were live. Where Q1's VCE fell under the npn table's 0.3 V or the VSB of M7 or MC passed 0.4 V, f-3dB read up to 249 % high, and where I4 or I7 fell under 20 uA the engine passed two rows that the circuit fails.
     - high
     - A candidate whose operating point leaves a table, starves a branch (under half its quiescent current) or saturates Q1 is refused: it is infeasible in the solve and ``vicsize predict`` prints the reason in place of figures. The tables are extended where the design needs them.
     - Built. The npn tables start at VCE 0.1 V with a ``ladder_clean`` column, the MOS tables run to VSB 0.6 V and to VGS 1.32 V and VDS 1.35 V, and the engine refuses a point past any table's own edges, a noise-table clamp, an npn row without a clean AC reading and a starved branch (Characterisation guide; Sizing engine guide, section Refusals). tests/refusal.test predict-1.x to predict-3.x and solve-1.x to solve-3.x run a saturated-Q1, a clamped and a starved sizing of tests/cases/ through ``vicsize predict`` and the solve, and each is refused with its reason at every corner; starved-1.1 to starved-1.5 hold the starvation limit just either side of half in both orders. clamp-9.1 to clamp-9.3 hold the refusal of a MOS capacitor and a mirror-filter resistor whose gate leaves its table, and tests/size.test inverted-1.2 that of a full-VDD capacitor reference past 1.32 V. tests/interpolation.test holds Nx 3 of npn13G2 to the mean of Nx 2 and Nx 4 at every corner and the clamp of every table's edges (clamp-1.x, clamp-2.x).
   * - DR33
     - The ranking drives peaking onto the knee of the eye curve, where the eye model is unchecked. Up to about 8 dB of peaking from C8 raises the ss_hot bandwidth and the ff_cold eye, while past it the eye loses 6 to 11 mV per dB, and the eye prediction had been compared only on sizings with about 4 dB of peaking or less.
     - medium
     - Predicted peaking, with the engine's error added, above the largest peaking at which the eye prediction was compared with the eye transient is treated as leaving a table: the candidate is refused with the reason printed. The comparison includes one sizing with high peaking.
     - Built. tests/cases/eye_peaking.sizing.tcl peaks by 7.81 dB at ff_cold in the engine (tests/eye.test peaking-1.1, at commit fc8b9f0), and the eye prediction refuses it with the limit in place (peaking-1.2). range-2.1 holds the limit, 7.80 dB in lib/vicsize/eye.tcl, at or under the largest peaking whose eye held within 15 % of the transient in the same run. noise-2.7 holds the eye's noise sigma at tt to ngspice's integrated output noise within 20 % on the schematic.
   * - DR34
     - OUT falls with DC photocurrent, under 0.6 V at every corner; a fixed 50 uA reference fails noise at ss_hot; six crossings miss noise.
     - medium
     - README and open-item list state them.
     - Built. README, The TIA; ``rx-crossings:spec:noise``.

How a row changes
-----------------

When a covering test lands, its row names the test or command and its state becomes built. A cover that fails stays in its row as a listed miss and is never swapped for one that passes. When a later change alters the architecture, that change is reviewed in the same way and each new finding is added as a new row with the next ID. Existing IDs are kept, so that you can trace a finding from the review to its test.
