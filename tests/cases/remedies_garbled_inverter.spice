* gm_net: inverter transconductor with a stray capacitor
.subckt gm_net in out vgm vss
XMN1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8
XMP1 out in vgm vgm sky130_fd_pr__pfet_01v8 L=0.15 W=16
c1 out vss 1f
.ends gm_net
