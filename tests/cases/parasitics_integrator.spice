* hand-made core: one X1 unit a side, one self-connected and one cross-coupled unit, one trim pair
.subckt integrator in_p in_n out_p out_n vgm vss
X1P1 in_p core_p vgm vss gm_cell
X1N1 in_n core_n vgm vss gm_cell
X5_1 core_p core_p vgm vss gm_net
X6_1 core_n core_p vgm vss gm_net
X3_1 core_p core_n vgm vss gm_net
XT0P1 core_n core_p tv0 tg0 gm_trim
XHP core_p out_p hold vdd vss boot_switch
XCP out_p vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends integrator
