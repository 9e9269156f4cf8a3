* 10/20 um inverter as the rail sweep study drew it, one finger each
.subckt inverter_10_20 in out vgm vss
XMN out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10
XMP out in vgm vgm sky130_fd_pr__pfet_01v8 L=0.15 W=20
.ends inverter_10_20
