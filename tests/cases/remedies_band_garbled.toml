[[spec]]
name = "design_held_band"
figure = "integrator_hold.held_ratio"
min = 0.90
max = "1.05
