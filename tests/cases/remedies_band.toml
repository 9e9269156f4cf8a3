[[spec]]
name = "design_hold_transfer"
figure = "integrator_hold.held_core_ratio"
min = 0.95
max = 1.05

[[spec]]
name = "design_held_band"
figure = "integrator_hold.held_ratio"
min = 0.90
max = 1.05
