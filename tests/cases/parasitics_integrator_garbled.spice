* hand-made core with an X1 unit that lacks its vss node
.subckt integrator in_p in_n out_p out_n vgm vss
X1P1 in_p core_p vgm gm_cell
X1N1 in_n core_n vgm vss gm_cell
.ends integrator
