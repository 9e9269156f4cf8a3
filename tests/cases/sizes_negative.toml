[gm_cell.nfet]
finger_width = -2.0
fingers = 8
length = 0.15

[gm_cell.pfet]
finger_width = 4.0
fingers = 8
length = 0.15
