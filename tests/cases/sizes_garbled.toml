[gm_cell.nfet]
finger_width = 2.0 um
fingers = 8
length = 0.15
