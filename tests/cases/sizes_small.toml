[gm_cell.nfet]
finger_width = 1.0
fingers = 4
length = 0.15

[gm_cell.pfet]
finger_width = 2.0
fingers = 6
length = 0.15
