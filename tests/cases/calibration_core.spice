* linear stand-in for the bias and integrator, for the calibration tests: each side has the conductance
* g0 - step * code to vtrip, the input pair gm1, an offset current ioff into out_p and the offset trim's
* current istep * magnitude drawn from the side that the sign bit picks; integrate does nothing here, and the
* plates stand in for the bootstrap capacitors of the hold switches, which the bench holds for its op and ac,
* and of the clamp, which it sets at the start of each transient
.subckt bias vdd vss vgm vtrip ioffset imult
vrail vgm vss 1.3
vtrip trip vss 0.65
rtrip trip vtrip 100
rog og vss 1meg
rpg pg vss 1meg
rra ra vss 1meg
rrb rb vss 1meg
rio ioffset vss 1meg
rim imult vss 1meg
.ends bias

.subckt probe_unit d
xmn1 d d 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends probe_unit

.subckt plates vss
vplate top bottom dc 1.5
rbottom bottom vss 1meg
.ends plates

.subckt loose_plates vss
rtop top vss 1meg
rbottom bottom vss 1meg
.ends loose_plates

.subckt integrator in_p in_n out_p out_n vtrip integrate reset trim0 trim1 trim2 trim3 trim4 offset0 offset1 offset2
+ offset3 offset4 offset5 offset6 ioffset vgm vdd vss
x1p1 unit probe_unit
xhp vss plates
xhn vss plates
xcl vss loose_plates
rintegrate integrate vss 1meg
runit unit vss 1meg
bcode code vss v = (v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3) + 16 * v(trim4)) / v(vdd)
bmag mag vss v = (v(offset0) + 2 * v(offset1) + 4 * v(offset2) + 8 * v(offset3) + 16 * v(offset4) + 32 * v(offset5)) / v(vdd)
bsign sign vss v = v(offset6) / v(vdd)
bp out_p vss i = ({g0} - {step} * v(code)) * (v(out_p) - v(vtrip)) + {gm1} * (v(in_p) - v(vtrip)) - {ioff} + {istep} * v(mag) * v(sign)
bn out_n vss i = ({g0} - {step} * v(code)) * (v(out_n) - v(vtrip)) + {gm1} * (v(in_n) - v(vtrip)) + {istep} * v(mag) * (1 - v(sign))
cp out_p vss 500f
cn out_n vss 500f
breset out_p out_n i = 1m * v(reset) / v(vdd) * (v(out_p) - v(out_n))
btie out_p vtrip i = 1m * v(reset) / v(vdd) * (v(out_p) - v(vtrip))
btien out_n vtrip i = 1m * v(reset) / v(vdd) * (v(out_n) - v(vtrip))
rcode code vss 1meg
rmag mag vss 1meg
rsign sign vss 1meg
.ends integrator
