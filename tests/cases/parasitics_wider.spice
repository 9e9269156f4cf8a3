* hand-made extraction whose nfet is wider than the drawn one
.subckt gm_cell in out vgm vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=6 w=3 l=0.15
X1 vgm in out vgm sky130_fd_pr__pfet_01v8 ad=4 pd=9 as=3 ps=5 w=4 l=0.15
C0 in out 1f
C1 in vgm 2f
C2 in vss 3f
C3 out vgm 4f
C4 out vss 5f
.ends gm_cell
