# Studies

Short runs that back a decision but gate nothing. Each result file starts with the command that made it, run from the project's root after `make extracted`.

| study | command | result |
|---|---|---|
| drift tests that tell a latched integrator core from a stable one, on a behavioural node (C, G and an offset current) | `.venv/bin/python studies/two_start.py` | two_start.txt |
| input offset of an X1 pair: two extracted gm_cells on the typical regulated rail, 30 mismatch samples | `.venv/bin/python studies/pair_offset.py` | pair_offset.txt |
| which regulation of the vgm rail holds the unit gm over the five corners: a fixed current, an nfet constant-gm reference, a constant-gm reference of gm_cell replicas, a servo to gm = 1 / R, and the drawn bias cell | `.venv/bin/python studies/bias_regulation.py` | bias_regulation.txt |
| loop gain and phase margin of the bias reference and the capacitance of the rail decoupling at the five corners, and the bias at the five crossings | `.venv/bin/python studies/bias_loop.py` | bias_loop.txt |
| whether a mismatch sample survives alterparam with reset, and alter, in a run of the sign-off tool | `signoff sim signoff/correlator.toml mismatch_keep --corner typical --schematic --samples 30` (bench `benches/mismatch_keep.sp`) | mismatch_keep.txt |
| the integrator's codes, DC gain and output conductance in each of the 30 mismatch samples at typical, read from the logs of a sign-off run | `signoff run signoff/correlator.toml`, then `.venv/bin/python studies/integrator_mismatch.py` | integrator_mismatch.txt |
| how far the codes calibrated at 27 C hold from -40 C to 125 C at tt, ss and ff and in the worst mismatch samples, against a fresh calibration at each temperature | `.venv/bin/python studies/integrator_temperature.py` | integrator_temperature.txt |
| the time of one calibration transient and of one integrator_ac run at typical on the schematic, one ngspice thread | `.venv/bin/python studies/integrator_timing.py` | integrator_timing.txt |
| the series form of the hold switch: a bootstrapped nfet between the transconductor output and the MIM, with and without half-size dummies, and the clamp, at slow_cold and fast_hot | `.venv/bin/python studies/hold_series.py` | hold_series.txt |
| the rail-switched form of the hold switch: headers and footers on the core's rails, a dummy bank for the rail current and ties of the virtual rails to vtrip, at slow_cold and fast_hot | `.venv/bin/python studies/hold_rail_switched.py` | hold_rail_switched.txt |
| gate-to-channel voltages and junction bias of every device of boot_switch alone in two hold frames at the five corners, for the committed cell and a proposed one without the delay inverters, with a slow bottom-plate pull-down and a lift nfet | `.venv/bin/python studies/boot_switch_stress.py` | boot_switch_stress.txt |
| the recharge of boot_switch against the device rating, with its switching and supply current: the committed cell, the proposed one, three attempts (a fast bottom-plate pull-down, the gate pulled to the bottom plate, a late second pull-down) and the built cell, in a hold frame and a clamp frame at the five corners | `.venv/bin/python studies/boot_switch_design.py` | boot_switch_design.txt |
| device stress and dead time of the clock generator alone in clocks_frame's two frames, for the cell of commit fb1b65c and for delay stages of other channel lengths and gate-capacitor loads, at the five corners | `.venv/bin/python studies/clock_stress.py` | clock_stress.txt |
| device stress of the hold switches, the clamp and the clock generator in integrator_hold's calibrated frame at the five corners, for the switch cell and clock generator of commit fb1b65c and for those of the tree, with the bench's hold figures, the clamp's recharge and each group read from the frame's waveforms in Python | `.venv/bin/python studies/switch_stress.py` | switch_stress.txt |
| which part of the integrator core compresses its held value: DC sweeps of X1, the self-connected and cross-coupled inverters, the trim pairs and the network against the differential swing at fast_cold and slow_cold, the same with the self-connected drains held at the common mode, held/leaky from 20 mV to 350 mV, and one gm_cell against the weak-inversion model, for the core of eb5881e and the built core (held/leaky at the five corners) | `.venv/bin/python studies/core_linearity.py` | core_linearity.txt |
| X1's input range: the differential input at which its large-signal transconductance leaves gm1 by 2 % and 5 %, both signs, at the five corners, on the rail of the built core at its calibrated code | `.venv/bin/python studies/x1_range.py` | x1_range.txt |
| the core of eb5881e, the built core and four remedies for the linear range (network and trim at L = 0.30 um, network alone at L = 0.30 um, source degeneration, one-finger units), each calibrated at the five corners: held/leaky at 200 mV, both UGFs, DC gain, codes and supply currents, and the built core's supply and UGF over power | `.venv/bin/python studies/linearity_remedies.py` | linearity_remedies.txt |
| the slow_cold UGF of the built core with the extracted gm_cell's capacitance (wiring and junctions) on every core unit, gm_net and gm_trim scaled by width, against the same core without it, and a hand estimate from the first cut's measured node | `.venv/bin/python studies/core_parasitics.py` | core_parasitics.txt |

The behavioural node of `two_start.py` stands for the integrator core, which is not drawn yet; it is a study, not a cell. The mirrors and amplifiers of the reference candidates in `bias_regulation.py` are behavioural too, because that study compares principles; its last row is the drawn bias cell at transistor level.

The two hold studies ran on the integrator of commit 487b6b2, before the hold switch was built into the cell. Their scripts take the integrator writer's core view, which is that cell with an unused integrate port, but they also call today's integrator_ac bench, which expects the built switches, so they no longer run end to end; check out that commit to repeat them.

`integrator_mismatch.txt`, `integrator_temperature.txt` and `integrator_timing.txt` are the runs of commit 77e1584, on the core before the hold switches and before the network was rebuilt for the linear range. The two scripts that build their own decks now include every netlist of today's integrator, but they have not been rerun on it.

`hold_linearity.py` and its result, the held value of the core of commit eb5881e against a leaky integration from 20 mV to 350 mV at slow_cold, fast_hot and fast_cold, and with the hold switches' gates driven without the bootstrap, were removed once the core was rebuilt. They ran at commit eb5881e, where both are kept; `core_linearity.py` repeats the sweep of held values on that core and on today's.

`boot_switch_stress.py` keeps its own copy of the boot_switch cell as committed before the built one, sizes and writer, so that its present and proposed cells, and the present cell of `boot_switch_design.py`, no longer follow `cells.toml`. Its result was made before the built cell and describes the same two cells.
