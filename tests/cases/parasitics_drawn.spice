* hand-made drawn inverter
.subckt gm_cell in out vgm vss
XMN1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2
XMP1 out in vgm vgm sky130_fd_pr__pfet_01v8 L=0.15 W=4
.ends gm_cell
