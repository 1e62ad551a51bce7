# vicsize

vicsize sizes broadband amplifiers for IHP SG13G2 and proves itself on the front end of a 5 Gb/s optical receiver: a photodiode transimpedance amplifier (TIA), laid out and signed off, and a limiting-amplifier gain cell. In this release the device lookup tables are built for every corner, the sizing engine's worst-corner solve writes the TIA sizing, and the TIA runs from that sizing through an emitted xschem schematic, ngspice testbenches and a Magic layout to sign-off. The LA cell comes in a later release, and `signoff/pending` lists every part that is not built or not met yet.

## Setting up

You need a Linux machine with these tools on `PATH` and the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`):

| Tool | Used for |
|---|---|
| tclsh 8.6 | the vicsize package, the emitter and the tcltest suites |
| xschem | netlisting the emitted schematic |
| ngspice | the testbenches |
| magic | drawing the layout from the PDK's device generators |
| klayout | the npn13G2 PCell and the EXTBlock step |
| netgen | LVS, run by signoff |
| patch | applying the deliberate test bugs of the characterisation tests |
| signoff | the project's sign-off: DRC, LVS, extraction and the specification table |

`signoff` is the machine's sign-off command, and the project needs it. Only a run whose last line reads `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Two commands do all the work on a fresh machine:

```
make        # build the tables, the netlist and layout of the TIA, and sign it off
make test   # the same, then the tcltest suites, then print signoff/pending
```

`.ci/run` installs the Debian packages that the build uses (make, tcl and patch), checks the other tools, and runs `make test` from a clean tree. It passes with an empty `HOME`.

## Flow

| Step | Command | Reads | Writes |
|---|---|---|---|
| Characterise | `make char` | the PDK's models, the corners of `signoff/rx-crossings.toml` | one lookup table per device and corner in `build/lut/` |
| Size | `make size` | the tables, `design/tia.wiring.tcl`, `signoff/rx.limits.toml` | `build/sizing/tia.sizing.tcl`, the sizing with the largest worst-case margin, and a report of every corner, row, constraint and crossing, with the candidate count and the time per candidate; while it runs it prints each better candidate and, every 25 candidates, how many were evaluated and how many the engine refused; status 3, recorded in `build/sizing/status`, names unmet rows and the build goes on |
| Predict | `bin/vicsize predict tia` | `design/tia.sizing.tcl`, `design/tia.wiring.tcl`, the tables | the engine's figures, DC levels and device values at every corner and both photocurrent levels, on standard output; a corner whose operating point leaves a table, starves a branch or saturates Q1 prints the reason in place of its figures |
| Emit | `make netlist` | `design/tia.sizing.tcl`, `lib/vicsize/tia.tcl` | `xschem/tia.sch`, `xschem/tia.sym`, `build/netlist/tia.spice` |
| Draw | `make layout` | `design/tia.sizing.tcl`, `lib/vicsize/tia.tcl` | `build/gds/tia.gds`, `build/lef/tia.lef`, held equal to the committed `lef/tia.lef` |
| Wiring | `make wiring` | `build/extracted/tia.spice` from `signoff extract` | `build/wiring/tia.wiring.tcl`, held equal to the committed `design/tia.wiring.tcl` |
| Sign off | `make signoff` | the netlist, layout, wiring table and `signoff/rx.toml` | `build/signoff/rx-ci/` |
| Crossings | `make crossings` | the same and `signoff/rx-crossings.toml` | `build/signoff/rx-crossings/` |

One edit of `design/tia.sizing.tcl` re-sizes both the schematic and the layout. The schematic is written by the first emitter, `bin/vicsize emit tia`, which places the PDK's xschem symbols with their sizes as plain attributes. The committed `xschem/tia.sch` and `xschem/tia.sym` carry a comment naming that generator, so do not edit them by hand. `make netlist` emits them again on every run and then checks xschem's netlist against the sizing file with `bin/vicsize compare tia`, because xschem drops a device silently when a symbol is missing.

## The TIA

| Pin | Direction | Description |
|---|---|---|
| IN | input | photodiode anode, low impedance |
| OUT | output | single-ended output; its DC level falls as the DC photocurrent rises, from 0.536 V to 0.595 V with no light to 0.481 V to 0.544 V at 100 uA over the five corners (table below) |
| IBIAS | input | reference current into a diode-connected NMOS that moves with the corners as the specification sets them: 50 uA at tt, sf and fs, 45 uA at ss_hot and 55 uA at ff_cold; a fixed 50 uA reference fails the noise row at ss_hot (below) |
| VDD | supply | 1.2 V |
| VSS | supply | ground, also the substrate |

OUT sits at the gate-source voltage of M8 at the current of M7. DC photocurrent takes current out of M7 (400 uA with no light and 227 uA at 100 uA at tt), so OUT falls as the light rises. If you couple the next stage at DC, it must take the whole range below. The levels are those of the extracted layout from the op bench, `out_v_0` and `out_v_100` of `signoff sim signoff/rx.toml ac noise op` at commit 3f3de66:

| Corner | OUT at 0 uA (V) | OUT at 100 uA (V) |
|---|---|---|
| tt | 0.566 | 0.513 |
| ss_hot | 0.576 | 0.516 |
| ff_cold | 0.542 | 0.493 |
| sf | 0.595 | 0.544 |
| fs | 0.536 | 0.481 |

The sign-off run takes the reference current that the specification's corners set, so give the TIA a reference that follows the process in the same way. At ss_hot (ss, 125 C, 1.2 V, slow resistors, capacitors and HBT) the noise of the extracted TIA depends on it, against the row's limit of 20 pA/sqrt(Hz); `signoff sim signoff/rx.toml ac noise op --corner ss_hot --at ibias=45e-6,50e-6,55e-6` at commit 3f3de66 gives:

| IBIAS at ss_hot | Noise (pA/sqrt(Hz)) | Noise row |
|---|---|---|
| 45 uA, the specification's | 19.55 | met |
| 50 uA, a fixed reference | 20.63 | failed |
| 55 uA | 21.74 | failed |

The topology is kept in `lib/vicsize/tia.tcl` and the sizes in `design/tia.sizing.tcl`, which `make size` writes into `build/sizing/` and you commit with the wiring table of its layout (Sizing engine guide, section Worst-corner solve). The testbenches are plain ngspice decks in `benches/`:

| Bench | Prints |
|---|---|
| `tia_ac.spice` | `zt_dbohm`, `bw_ghz`, `peaking_db`, `zin_ohm`, `gain_bw_met` |
| `tia_noise.spice` | `irn_pa`, which reads 1e6 for a dead output, and `irn_band_pa`, the same average taken up to the 3.5 GHz of the bandwidth row |
| `tia_op.spice` | without photocurrent the pin levels `in_v`, `out_v`, `ibias_v` and the inner levels `v1_v`, `x_v`, `b_v`, `nb_v`, `pb3_v`, `pb5_v`, `g7_v`, `g8_v`, at 0, 100 and 150 uA the levels of X and OUT and the current of M7 in uA (`x_v_0`, `x_v_100`, `x_v_150`, and `out_v_` and `i7_ua_` with the same endings), `i7_ratio_100`, which is the current of M7 at 100 uA over that at 0 uA, and `idd_ma` |
| `tia_filters.spice` | `nb_khz`, `pb3_khz`, `pb5_khz`, `g7_khz`, the -3 dB corners of the four mirror-gate filters, which `tests/filters.test` holds at or below 100 kHz on the schematic |
| `tia_reference.spice` | per level, the figures that the sizing engine predicts: every probed device's operating point, the inner node levels, `zt_dbohm`, `bw_ghz`, `peaking_db`, `input_pole_ghz`, the real part of Q1's emitter impedance at 10 MHz and 3.5 GHz, `irn_pa` and `idd_ma`, and the noise spectra of every device. Only `tests/reference.tcl` runs it, because it writes the device probes and the emitter source of Q1. |
| `crossing.control` | None. It holds the -3 dB search that the ac, noise, filters and reference benches include. |

The ac and noise benches run at 0 and 100 uA of DC photocurrent and print the worse figure, and `idd_ma` is likewise the larger supply current of 0 and 100 uA. The op bench adds 150 uA as a stress point, which prints its levels and the current of M7 but does not count for `idd_ma`. M7 is split into fingers on the extracted netlist, so the op bench sums their drain currents. It finds them by their nets with `bin/vicsize fingers tia -device M7 -listing FILE` in the listing that ngspice writes of the deck. While you design, `signoff sim signoff/rx.toml ac --schematic` runs a bench on the schematic at every corner, and without `--schematic` on the extracted layout.

`doc/characterisation.rst` describes the lookup tables, `doc/engine.rst` the sizing engine and its equations, `doc/layout.rst` the layout and `doc/design_review.rst` keeps the table of review findings with the test that covers each.

## Tests

`make test` runs `tests/all.tcl`, which runs every `tests/*.test` file in its own tclsh. A case listed in `tests/misses` may fail on its result without failing the run, and it is printed as a miss. A listed case that raises an error fails the run, and so does a listed case that passes. To run some files alone with the same rule, name them, as in `tclsh tests/all.tcl tests/accuracy.test`. Inputs that the project writes are in `tests/cases/`.
