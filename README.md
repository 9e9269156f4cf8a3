# sial-integrator

sial-integrator sizes inverter-based Gm-C circuits on the SKY130 1.8 V devices (sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8). It writes each cell's SPICE schematic and the Magic Tcl that draws its layout from one table of device sizes, builds the GDS with Magic's sky130 device generators, and hands both to the sign-off tool. The block it is proven on is a fully differential integrate-and-dump correlator: a folded Gilbert multiplier feeding a Nauta inverter integrator with negative-resistance DC-gain enhancement and hold and reset switches on non-overlapping clocks.

## Requirements

| what | used for |
|---|---|
| sky130A PDK under `$PDK_ROOT` | device models, Magic technology and device generators, KLayout deck |
| Python 3.11 (`python3.11`) | the package, in a project-local venv under `.venv` |
| Magic | layouts from the generated Tcl, extraction |
| Netgen | LVS, through the sign-off tool |
| ngspice | benches |
| KLayout | DRC with the kit's deck, through the sign-off tool |
| `signoff` | the project's sign-off tool |

Python packages come from PyPI into `.venv`; every package named in `pyproject.toml` is served there.

## Use

On a fresh machine, two commands:

    make          # builds every netlist and layout from source, then runs signoff run signoff/correlator.toml
    make test     # runs the unit tests

Both create `.venv` and install what they need into it. Generated files go to `build/` (Tcl, Magic cells, GDS, netlists, extractions, ngspice runs) and are not committed, except the schematics in `cells/`, the characterisation tables in `doc/` and `sial_integrator/sizes.toml`, which each say that they are generated and by which command. `make` checks that the committed schematics equal freshly built ones.

The command line tool is `sial-integrator` in the venv:

    .venv/bin/sial-integrator schematic gm_cell --folder cells
    .venv/bin/sial-integrator layout gm_cell --folder build/gds
    .venv/bin/sial-integrator equations --sweep tests/fixtures/inverter_sweep.txt
    .venv/bin/sial-integrator characterise gm_cell
    .venv/bin/sial-integrator first-cut
    .venv/bin/sial-integrator bench integrator_ac --folder benches
    .venv/bin/sial-integrator bench integrator_hold --folder benches

`equations` prints the design equations as tables (`make equations`); `doc/equations.rst` discusses them. `characterise` sweeps the rail of gm_cell and gm_cell_10_20, schematic and extracted, at every corner and crossing with the batch runner, and writes `doc/gm_cell_characterisation.*` (`make characterise`, under a minute on 8 cores). `first-cut` sizes the integrator from that table and writes `sial_integrator/sizes.toml` (`make first-cut`). Neither runs in `make` or CI; their outputs are committed with the run that made them. `doc/gm_cell.rst` and `doc/first_cut.rst` discuss the results, and `doc/integrator.rst` describes the integrator and its calibration. `studies/` holds short runs that back decisions and gate nothing.

The decks are Jinja2 templates in `sial_integrator/templates/`, rendered for a corner of `signoff/correlator.limits.toml`, and the runner runs them in a process pool, one ngspice thread and one folder a run. The reference documents are copied into `sial_integrator/references/` and the inverter rail sweep into `tests/fixtures/` by `make references`.

## Sign-off

Sign-off is the machine's `signoff` command, configured in `signoff/correlator.toml`. That file includes the locked specification `signoff/correlator.limits.toml`, which `make lock` copies from the shared lock and which is never edited here. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of rows, cells and tools not met or not built yet, which CI prints.

## Cells

| cell | contents | state |
|---|---|---|
| gm_cell | inverter transconductor, one nfet_01v8 (16 um) and one pfet_01v8 (32 um) at L = 0.15 um, two fingers each, pfet body on the cell's rail vgm | drawn; DRC, LVS and extraction pass |
| gm_cell_10_20 | the same at 10/20 um, five fingers each, for comparison with the inverter rail sweep of the plan | drawn; DRC, LVS and extraction pass |
| bias | constant-gm reference of gm_cell replicas with its amplifier and start-up, the pfet source that feeds vgm, the vtrip replica and 10 pF of MOS decoupling on vgm (`doc/bias.rst`) | drawn; DRC, LVS and extraction pass; its own rows in `signoff/correlator.toml` |
| gm_net | the integrator's network unit, one nfet (3.2 um) and one pfet (6.4 um) finger at L = 0.15 um; two self-connected and three cross-coupled units a side | schematic only |
| gm_trim | the integrator's gain-trim unit, one nfet (0.42 um) and one pfet (0.84 um) finger at L = 0.15 um | schematic only |
| integrator | X1 of gm_cell units, the negative-resistance network of gm_net units, five gain-trim bits of gm_trim units with their rail switches, the offset trim, the bootstrapped hold switches and clamp, MIM capacitors, the reset switch and the clock generator (`doc/integrator.rst`) | schematic only; its rows pass on the schematic, and the layout is not drawn yet |
| boot_switch | the integrator's hold switch and clamp: an nfet switch of two 4/0.15 um fingers whose gate is bootstrapped from one side through a MIM capacitor | schematic only |
| clocks | the integrator's non-overlapping clock generator: hold, clamp and reset drives from the integrate and reset inputs (`doc/integrator.rst`) | schematic only; design_dead_time passes on the schematic |
| multiplier | folded Gilbert cell: NMOS rf pair, PMOS fold sources, PMOS lo quad in four wells of its own, poly loads with NMOS sinks and a two-stage common-mode amplifier to vtrip, its own current reference, offset and feedthrough trims and the calibration switch (`doc/multiplier.rst`) | schematic only; its own rows in `signoff/correlator.toml` |
| correlator | | not built yet |

The gm_cell ports are `in`, `out`, `vgm` (the transconductor rail, also the pfet body) and `vss`. The bias ports are `vdd`, `vss`, `vgm`, `vtrip`, `ioffset` and `imult` (`doc/bias.rst`). The drawn cells and their device sizes are in `sial_integrator/cells.toml`.

`benches/bias_op.sp` and `benches/bias_startup.sp` load the bias with eleven gm_cell units, eight for the integrator's X1 and three for its network and trim pairs at mid code; the first prints the unit gm, vgm, vtrip and the supply current, the second the settling time of vgm after a vdd ramp of 1 ns and 1 us. Rows of the project's own (`design_*` in `signoff/correlator.toml`) hold them at every corner, and the pinned rail over 30 mismatch samples at slow_cold. The planted fault `tests/faults/bias_diode_loads.patch` puts back the bias amplifier with pfet diode loads, whose pair is in triode at slow_cold, and a `[[fault]]` entry makes signoff check that design_bias_pinned_mismatch catches it; its build draws the bias again from the patched table.

`benches/integrator_ac.sp` is written by `sial-integrator bench` from the templates, so that every calibrated bench runs the same search; `make` checks that the committed deck equals a fresh one. It calibrates the integrator's gain and offset trims as the chip would, then prints both UGFs, the output conductance and the DC gain at the calibrated codes. `benches/integrator_hold.sp` runs the same calibration, then the specification's 40 ns frame, and prints the droop of the held value, the pedestal, the held value against the core's output and against a leaky integration of the same input scaled to the 200 mV full scale, the residue after the next reset and the dead times at the switches. The planted fault `tests/faults/double_negative_resistance.patch` doubles the integrator's fixed cross-coupled pair, and two `[[fault]]` entries make signoff check that the integrator rows catch it.

`benches/multiplier_band.sp` and `benches/multiplier_grid.sp` hold the multiplier in a test cell with the bias and X1's units as its load; the first prints the bandwidth of each input, the conversion gain, the output common mode against vtrip and the multiplier's supply current, and the second sets the multiplier's trims from the sign of its output and runs the 9 by 9 DC grid, whose error `python -m sial_integrator.product` computes from the run's log. `benches/multiplier_startup.sp` ramps the supply of the bias and the multiplier from 0 V and prints the time after the ramp from which the multiplier's reference nodes and supply current stay at their operating point. All three are written by `sial-integrator bench` like the integrator's. The planted fault `tests/faults/pref_wake.patch` moves the multiplier reference's wake from amp back to pref, and a `[[fault]]` entry makes signoff check that design_multiplier_startup_crossing catches it.

`benches/gm_cell_op.sp` biases gm_cell on its own output at the pinned rail (vdd less 60 mV) and prints the trip voltage, the rail current and the small-signal conductance at each corner, and `benches/mismatch_keep.sp` prints one device's mismatch across a trim search. No specification row uses them, so `signoff run` skips them; run them with `signoff sim signoff/correlator.toml NAME`.

The kit has no inductor model, so the design uses no spiral inductor and no shunt peaking.
