* hand-made extraction that adds nothing on in
.subckt gm_cell in out vgm vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=6 w=2 l=0.15
X1 vgm in out vgm sky130_fd_pr__pfet_01v8 ad=4 pd=9 as=3 ps=5 w=4 l=0.15
C3 out vgm 4f
C4 out vss 5f
C5 vgm vss 6f
.ends gm_cell
