* stand-in cell for the tests of the stress measurement: two nfets and a pfet with every terminal on a port
.subckt stress_stand_in da ga sa db gb sb dp gp sp bp vss
xa da ga sa vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
xb db gb sb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
xp dp gp sp bp sky130_fd_pr__pfet_01v8 L=0.15 W=1
.ends stress_stand_in
