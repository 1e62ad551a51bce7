Design review findings
======================

The architecture was reviewed before any design work, by working concrete cases through it at the worst corner with the kit's models. Each row below is one case that broke the plan, with its severity, the fix now in the architecture and the test or run that covers it. When you change the sizing, a bench, a fault or the layout, find the rows that touch it and check that their covering test still runs and passes. A cover marked as built runs in this release (the TIA spine, from the repository build to sign-off in CI). A cover that is not built yet names the step that builds it, and its row stays open until then.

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
     - Built in part. benches/tia_ac.spice and benches/tia_noise.spice run at 0 and 100 uA at every corner of ``signoff run``. benches/tia_op.spice prints V(X) and the other inner levels at every corner, but only without DC photocurrent. The op runs at 100 and 150 uA that print I(M7) are not built yet and come with the Size step's benches.
   * - DR2
     - A half_input_bias patch that halves M1 alone moves I3 - Ic1 by half of Ic1, starves M7 and kills the output. A bandwidth measurement that finds no crossing then voids the run, and signoff counts a crash as a fault that was not caught.
     - high
     - The patch halves Q1's emitter current and lowers M3 by the same current, so only the input pole moves. Every bench prints a figure for a dead output.
     - Built in part. Every bench prints a figure for a dead output, and the -3 dB frequency falls back to the sweep start with a note (tests/benches.test). The half_input_bias fault entry is not built yet and is added with the Size step.
   * - DR3
     - With IN at 0.15 V, M1 is below its PSP Vdsat, which is at least 0.148 V at 125 C in any inversion and 0.19 V for an M1 of 8 pA/sqrt(Hz) at ss_hot. M1 then carries only 0.62 to 0.85 of its ratio to M1R (0.64 at L = 0.13 um). Ic1 is no longer a ratio of IBIAS, and the engine fails its own 10 % gm check on a clean copy.
     - high
     - The IN target is Vdsat plus 30 mV at every corner (0.2 V to 0.27 V). M1R runs at M1's drain voltage, or the engine reads each mirror's current from the tables at its real VDS. Mirror currents are checked in the accuracy test at 10 %.
     - Not built yet. benches/tia_op.spice prints V(IN) at every corner, but the vdsat of M1 and the M1/M1R ratio (``--schematic``) come with the Size step's benches, and the accuracy row on Ic1 with the Size step. The hand sizing draws M1 at L = 0.7 um. An ngspice op of build/netlist/tia.spice at ff_cold, printing the vdss of M1's PSP instance, gave IN at 0.211 V against a vdsat of 0.188 V, which is 23 mV and short of the 30 mV margin.
   * - DR4
     - At -40 C and 1.08 V, VBE is 0.88 V to 0.89 V. The Q1 base then needs about 1.05 V, which leaves 30 mV for its bias leg. No corner, crossing or Monte Carlo run covered cold at low supply.
     - high
     - Crossings at ss and ff, -40 C and 1.08 V are added. The base leg sits near VDD, since the base draws below 1 uA. A miss at either crossing is mended or listed in signoff/pending.
     - Not built yet. ``make crossings`` runs the op and ac benches at both crossings in the crossings run, before the corners are closed.
   * - DR5
     - engine_double_cap passed the accuracy test. When the input pole is not dominant, a doubled C_IN moves f-3dB by only 15 % to 22 % and leaves gm and Zt alone, which is within the 30 % bound. engine_no_body_effect moves gm + gmb of M7 by only 12 % to 14 % (gmb/gm of 0.14 to 0.16 at VSB = 0.3 V), so an honest 2 % error can hide it under a 10 % bound.
     - high
     - The accuracy test adds the pole of v(IN)/Iph within 30 %, which the patch moves by 50 %, and the gmb of M7 alone within 30 %, which the patch moves by 100 %. The test comments carry the hand calculation.
     - Not built yet. tests/accuracy.test with the input pole and M7 gmb rows, and the engine_double_cap and engine_no_body_effect patches applied to a copy, come with the Size step.
   * - DR6
     - The VBIC card's re of 7.13 Ohm x 4/Nx raises Q1's emitter input resistance at 3.5 GHz to 114 Ohm (Nx = 1) and 95 Ohm (Nx = 2) at 0.35 mA and tt, and to 130 Ohm (Nx = 1, 0.315 mA) at ss_hot, against Vt/Ic = 74 Ohm. With about 190 fF at IN the input pole at ss_hot is 5.7 to 6.5 GHz rather than 2.5 x f-3dB, and Ic1 = 0.2 mA leaves 2.1 to 3 GHz on '1' bits.
     - high
     - The 2.5 x rule is dropped. The npn table carries re, rb and the emitter admittance, and the engine solves Q1 at both photocurrent levels. The budget starts at Nx = 2 and about 0.45 mA.
     - Built in part. The ac bench runs at ss_hot with 100 uA DC, and the hand sizing uses Nx = 2 at about 0.45 mA. The accuracy row on Q1's input resistance within 10 % is not built yet and comes with the Size step.
   * - DR7
     - The noise budget does not close. At ss_hot the hand sum is 463 (pA)^2/Hz (21.5 pA/sqrt(Hz)) against 400. A MOS resistor for a second zero at V1 takes 142 of it and R8 about 62, and mirror filters of 0.25 pF contribute four times their 1 pF share.
     - high
     - V1 has no zero. Mirror filters are at least 1 pF with corners at or below 100 kHz. The engine prints each device's share and holds the schematic total to 18 pA/sqrt(Hz).
     - Built in part. The noise bench runs at ss_hot on the schematic with ``signoff sim signoff/rx.toml noise --schematic --corner ss_hot`` and prints the total only. The hand sizing has no zero at V1 and filters of about 2.6 pF at or below 100 kHz. The device contributions, and a tcltest that compares them with the engine's table at one point, are not built yet and come with the Size step.
   * - DR8
     - A 40 mV eye from 100 uA needs 400 Ohm with no ISI or noise. ISI of 1.5 % to 2.3 % and 2 x 2.4 to 2.9 sigma of 1.26 uA rms noise raise that to about 440 Ohm (52.9 dBOhm). A candidate at 51 to 52 dBOhm passes the transimpedance row yet opens only 29 mV to 34 mV, and the engine had no eye model.
     - high
     - The engine predicts the eye at every corner and both photocurrent levels and holds it at 40 mV with margin (about 53 dBOhm).
     - Not built yet. A tcltest in which the engine rejects a 51.5 dBOhm candidate comes with the Size step. The comparison of the engine's eye with the eye bench within 15 % comes with the Size and Emit steps.
   * - DR9
     - With an infeasible specification the engine exited without writing a file. ``make test`` stopped before ``signoff run`` and CI went red for a row that was only pending, or the build fell back to an old sizing file.
     - medium
     - The engine writes the complete best candidate, names each unmet row and exits with a distinct status. The build and signoff go on to an OPEN verdict.
     - Not built yet. A tcltest with the noise limit at 10 pA/sqrt(Hz), in which the engine names the noise row and its best value and the netlists still build, comes with the Size step.
   * - DR10
     - The LA cell cannot drive a copy of itself. A gain of 12 dB needs the pair's gm at four times the load's. With the whole pair current in the load, the output common mode lands at 0.3 V to 0.47 V, while the next pair and its tail need 0.66 V.
     - medium
     - PMOS bleed sources carry most of the pair current. The engine holds the output common mode at or above the next cell's minimum input at every corner.
     - Not built yet. The la_ac op that prints the second cell's tail VDS at tt, ss_hot and 1.08 V comes with the LA cell step.
   * - DR11
     - ``make test`` ran the tcltest suites before the tables, netlists and extracted views that they read existed, so CI failed on every fresh runner.
     - medium
     - ``make test`` builds in dependency order (tables, sizing, netlists, layout, then signoff and the suites). The model test reads the netlist of ``signoff extract``.
     - Built. ``make test`` builds the lookup tables, the netlists and the layout, runs ``signoff run`` and then the tcltest suites, and tests/char.test reads back every table that ``make char`` built. ``.ci/run`` runs it on a clean clone with an empty HOME.
   * - DR12
     - Current per micron depends on the finger width. At L = 0.13 um and VGS = VDS = 0.6 V, 10 um of width carries 184 uA as ten 1 um fingers, 211 uA as five 2 um fingers and 304 uA as one 10 um finger.
     - high
     - Tables are taken at the finger widths of the layout, and the engine sizes by finger count.
     - Built. ``vicsize char`` writes one MOS table per finger width (1 and 2 um), and tests/char.test holds ID and gm of a table point within 1 % of a direct ngspice op at the same finger width, for ten 1 um NMOS fingers and five 2 um PMOS fingers. A lookup at this point in build/lut/sg13_lv_nmos_wf1_tt.tbl and sg13_lv_nmos_wf2_tt.tbl gives 18.4 uA/um and 21.1 uA/um. The hand sizing draws M5 with 1.5 um fingers, which no table covers, so the engine must choose 1 or 2 um there.

How a row changes
-----------------

When a covering test lands, its row names the test or command and its state becomes built. A cover that fails stays in its row as a listed miss and is never swapped for one that passes. When a later change alters the architecture, that change is reviewed in the same way and each new finding is added as a new row with the next ID. Existing IDs are kept, so that you can trace a finding from the review to its test.
