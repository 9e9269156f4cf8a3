* hand-made extraction with a resistor, which the reader does not take
.subckt gm_cell in out vgm vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=6 w=2 l=0.15
X1 vgm in out vgm sky130_fd_pr__pfet_01v8 ad=4 pd=9 as=3 ps=5 w=4 l=0.15
R0 out vss 10
C0 in out 1f
.ends gm_cell
