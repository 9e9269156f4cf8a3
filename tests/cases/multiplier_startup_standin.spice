* Stand-ins for the cells of multiplier_startup, whose settling figure then has a closed form, worked in
* tests/test_multiplier_startup.py: each reference node charges through 1 MOhm onto C toward half of vdd, amp
* carries a 30 MHz sine of amplitude wobble on top, and the supply current is g times a node that charges
* likewise. The time constants are parameters.
.param tau_vgs=0.1u tau_pref=0.1u tau_amp=0.1u tau_supply=0.1u wobble=0

.subckt bias vdd vss vgm vtrip ioffset imult
rtop vdd vtrip 10k
rbottom vtrip vss 10k
rrail vdd vgm 10k
.ends bias

.subckt gm_cell in out vgm vss
rin in vss 1meg
.ends gm_cell

.subckt multiplier rf_p rf_n lo_p lo_n out_p out_n vtrip calibrate offset0 offset1 offset2 offset3 offset4 offset5 offset6 rf_feed0 rf_feed1 rf_feed2 rf_feed3 rf_feed4 rf_feed5 lo_feed0 lo_feed1 lo_feed2 lo_feed3 lo_feed4 vdd vss
ehalf half vss vdd vss 0.5
rvgs half vgs 1meg
cvgs vgs vss {tau_vgs / 1meg}
rpref half pref 1meg
cpref pref vss {tau_pref / 1meg}
ramp_rc half amp_rc 1meg
camp_rc amp_rc vss {tau_amp / 1meg}
bamp amp vss v = v(amp_rc) + {wobble} * sin(2 * pi * 30e6 * time)
rcur half cur 1meg
ccur cur vss {tau_supply / 1meg}
gsupply vdd vss cur vss 1m
rout_p out_p vss 1meg
rout_n out_n vss 1meg
.ends multiplier
