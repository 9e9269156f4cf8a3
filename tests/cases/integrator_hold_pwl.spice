* stand-in integrator for the tests of integrator_hold's measurement lines: known outputs, hold and clamp gates
* and reset drive, with the integrator's ports; every number below is a parameter that the test sets
* held: differential output from 15.2 ns to the pedestal step (V); pedestal: its step from 15.35 ns to 15.45 ns
* droop: the change from 17 ns to 34 ns, as a fraction of held; residue: the output at 42 ns and after (V)
* core_ratio: held over the core's differential output at the hold edge; dead2, dead3: the dead times from the
* clamp gate's fall to the hold gate's rise and from the hold gate's fall to the clamp gate's rise; fall = 0
* keeps the hold gate high; recharge: the time over which the clamp's bootstrap ramps from 0.8 vdd back to vdd,
* from the clamp drive's half-vdd fall
.param held=-0.2 pedestal=0.5m droop=0.0201 residue=0.3m core_ratio=0.96 dead2=150p dead3=150p fall=1 recharge=4n
.param gate_high=2.0 hold_rise=5.5n hold_fall=15.3n

* every gate and drive ramps linearly: a 50 ps edge crosses a fifth of a 2 V gate 9 ps after it starts when it
* rises and 41 ps after it starts when it falls, and the hold gate's 100 ps fall crosses it after 82 ps
.subckt stand_gate vss
.param rise=5n fall_at=15n fall_time=50p high=2.0 rise_again=30n
vgate gate vss pwl(0 0 {rise} 0 {rise + 50p} {high} {fall_at} {high} {fall_at + fall_time} 0 {rise_again} 0
+ {rise_again + 50p} {high})
rtop top vss 1k
rbottom bottom vss 1k
.ends stand_gate

* the clamp's gate, its bootstrap's plates and one transistor across them, whose stress the bench measures
.subckt stand_clamp vss
.param fall_at=5n rise=15n high=2.0 recharge=4n
vgate gate vss pwl(0 {high} {fall_at} {high} {fall_at + 50p} 0 {rise} 0 {rise + 50p} {high})
vtop top vss pwl(0 {vdd} {fall_at} {vdd} {fall_at + 25p} {0.8 * vdd} {fall_at + 25p + recharge} {vdd})
vbottom bottom vss 0
xf top gate bottom vss stand_fet
.ends stand_clamp

.subckt stand_fet d g s b
xm d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends stand_fet

.subckt integrator in_p in_n out_p out_n vtrip integrate reset trim0 trim1 trim2 trim3 trim4 offset0 offset1
+ offset2 offset3 offset4 offset5 offset6 ioffset vgm vdd vss
.param hold_rise_cross={hold_rise + 50p * 0.2 * vdd / gate_high}
.param hold_fall_cross={hold_fall + 100p * (1 - 0.2 * vdd / gate_high)}
* the device that the bench's delvto probe reads
X1P1 in_p core_p vgm vss gm_cell
XHP vss stand_gate rise={hold_rise} fall_at={fall > 0.5 ? hold_fall : 100n} fall_time=100p high={gate_high}
+ rise_again=100n
XHN vss stand_gate rise={hold_rise} fall_at={fall > 0.5 ? hold_fall : 100n} fall_time=100p high={gate_high}
+ rise_again=100n
.param clamp_fall={hold_rise_cross - dead2 - 41p} clamp_rise={hold_fall_cross + dead3 - 9p}
XCL vss stand_clamp fall_at={clamp_fall} rise={clamp_rise} high={gate_high} recharge={recharge}
vclamp clamp vss pwl(0 {vdd} {clamp_fall} {vdd} {clamp_fall + 50p} 0 {clamp_rise} 0 {clamp_rise + 50p} {vdd})
vrst rst vss pwl(0 {vdd} 4.3n {vdd} 4.35n 0 40.3n 0 40.35n {vdd})
vdiff difference vss pwl(0 0 5n 0 15.2n {held} 15.35n {held} 15.45n {held + pedestal} 17n {held + pedestal}
+ 34n {held * (1 + droop)} 40n {held * (1 + droop)} 42n {residue})
vcore core vss pwl(0 0 5n 0 15.2n {held / core_ratio} 15.5n {held / core_ratio} 16n 0)
bop out_p vss v = v(vtrip) + 0.5 * v(difference)
bon out_n vss v = v(vtrip) - 0.5 * v(difference)
bcp core_p vss v = v(vtrip) + 0.5 * v(core)
bcn core_n vss v = v(vtrip) - 0.5 * v(core)
.ends integrator
