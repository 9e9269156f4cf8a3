* bias start-up from a vdd ramp, with eleven gm_cell units on vgm, eight for X1 and three for the network and the trim pairs
.param ramp=1n
xb vdd 0 vgm vtrip ioffset imult bias
vdd vdd 0 pwl 0 0 {ramp} {vdd}
voffset ioffset 0 pwl 0 0 {ramp} {vdd/2}
vmult imult 0 pwl 0 0 {ramp} {vdd/2}
xl1 l1 l1 vgm 0 gm_cell
xl2 l2 l2 vgm 0 gm_cell
xl3 l3 l3 vgm 0 gm_cell
xl4 l4 l4 vgm 0 gm_cell
xl5 l5 l5 vgm 0 gm_cell
xl6 l6 l6 vgm 0 gm_cell
xl7 l7 l7 vgm 0 gm_cell
xl8 l8 l8 vgm 0 gm_cell
xl9 l9 l9 vgm 0 gm_cell
xl10 l10 l10 vgm 0 gm_cell
xl11 l11 l11 vgm 0 gm_cell

.control
tran 1n 5u uic
meas tran vgm_final_v find v(vgm) at=5u
let outside = abs(v(vgm) / vgm_final_v - 1) - 0.01
meas tran settle_s when outside=0 cross=last
let settle_us = settle_s * 1e6
print settle_us
.endc
.end
