# Studies

Short runs that back a decision but gate nothing. Each result file starts with the command that made it, run from the project's root after `make extracted`.

| study | command | result |
|---|---|---|
| drift tests that tell a latched integrator core from a stable one, on a behavioural node (C, G and an offset current) | `.venv/bin/python studies/two_start.py` | two_start.txt |
| input offset of an X1 pair: two extracted gm_cells on the typical regulated rail, 30 mismatch samples | `.venv/bin/python studies/pair_offset.py` | pair_offset.txt |
| whether a mismatch sample survives alterparam with reset, and alter, in a run of the sign-off tool | `signoff sim signoff/correlator.toml mismatch_keep --corner typical --schematic --samples 30` (bench `benches/mismatch_keep.sp`) | mismatch_keep.txt |

The behavioural node of `two_start.py` stands for the integrator core, which is not drawn yet; it is a study, not a cell.
