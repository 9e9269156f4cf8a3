* bias start-up charge: the rail source current and the load current over the rise of vgm
.param ramp=1n
xb vdd 0 vgm vtrip ioffset imult bias
vdd vdd 0 pwl 0 0 {ramp} {vdd}
voffset ioffset 0 pwl 0 0 {ramp} {vdd/2}
vmult imult 0 pwl 0 0 {ramp} {vdd/2}
vload vgm vload 0
xl1 l1 l1 vload 0 gm_cell
xl2 l2 l2 vload 0 gm_cell
xl3 l3 l3 vload 0 gm_cell
xl4 l4 l4 vload 0 gm_cell
xl5 l5 l5 vload 0 gm_cell
xl6 l6 l6 vload 0 gm_cell
xl7 l7 l7 vload 0 gm_cell
xl8 l8 l8 vload 0 gm_cell
xl9 l9 l9 vload 0 gm_cell
xl10 l10 l10 vload 0 gm_cell
xl11 l11 l11 vload 0 gm_cell
xl12 l12 l12 vload 0 gm_cell

.control
save v(vgm) i(vload) @m.xb.xmpr1.msky130_fd_pr__pfet_01v8[id]
tran 0.1n 1u uic
meas tran vgm_final_v find v(vgm) at=1u
meas tran rise_start_s when v(vgm)=$&vgm_final_v*0.1 rise=1
meas tran rise_end_s when v(vgm)=$&vgm_final_v*0.9 rise=1
let finger = abs(@m.xb.xmpr1.msky130_fd_pr__pfet_01v8[id])
meas tran finger_mean avg finger from=$&rise_start_s to=$&rise_end_s
meas tran load_mean avg i(vload) from=$&rise_start_s to=$&rise_end_s
let finger_a = finger_mean
let load_a = load_mean
print finger_a load_a
.endc
.end
