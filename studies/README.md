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
| the held value of the built integrator against a leaky integration of the same input, from 20 mV to 350 mV, at slow_cold, fast_hot and fast_cold, and with the hold switches' gates driven from the hold drive without the bootstrap | `.venv/bin/python studies/hold_linearity.py` | hold_linearity.txt |

The behavioural node of `two_start.py` stands for the integrator core, which is not drawn yet; it is a study, not a cell. The mirrors and amplifiers of the reference candidates in `bias_regulation.py` are behavioural too, because that study compares principles; its last row is the drawn bias cell at transistor level.

The two hold studies ran on the integrator of commit 487b6b2, before the hold switch was built into the cell. Their scripts take the integrator writer's core view, which is that cell with an unused integrate port, but they also call today's integrator_ac bench, which expects the built switches, so they no longer run end to end; check out that commit to repeat them.
