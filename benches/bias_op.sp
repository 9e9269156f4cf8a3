* bias operating point with eleven gm_cell units on vgm, eight for X1 and three for the network and the trim pairs
xb vdd 0 vgm vtrip ioffset imult bias
vdd vdd 0 {vdd}
voffset ioffset 0 {vdd/2}
vmult imult 0 {vdd/2}

* nine units self-biased, and two driven in antiphase as the differential integrator drives its units, so
* that the rail carries no signal current and the first of the two can be measured at its terminals
xl1 l1 l1 vgm 0 gm_cell
xl2 l2 l2 vgm 0 gm_cell
xl3 l3 l3 vgm 0 gm_cell
xl4 l4 l4 vgm 0 gm_cell
xl5 l5 l5 vgm 0 gm_cell
xl6 l6 l6 vgm 0 gm_cell
xl7 l7 l7 vgm 0 gm_cell
xl8 l8 l8 vgm 0 gm_cell
xl9 l9 l9 vgm 0 gm_cell
xu in out vgm 0 gm_cell
lfb out fb 1
vin in fb dc 0 ac 0
cfb fb 0 1
vout out ob dc 0 ac 0
cob ob 0 1
xv inv outv vgm 0 gm_cell
lfbv outv fbv 1
vinv inv fbv dc 0 ac 0 180
cfbv fbv 0 1
voutv outv obv dc 0 ac 0
cobv obv 0 1

* a start near the regulated state, so that Newton does not wander into a state the start-up would leave
.nodeset v(xb.og)=0.75 v(xb.pg)=0.8 v(xb.ra)=1.2 v(xb.rb)=1.2 v(vgm)=1.2

.control
op
let vgm_v = v(vgm)
let vtrip_v = v(vtrip)
let unit_trip_v = v(out)
let vtrip_error_mv = (v(vtrip) - v(out)) * 1e3
let rail_headroom_mv = (v(vdd) - v(vgm)) * 1e3
let supply_ua = -i(vdd) * 1e6
let ioffset_ua = -i(voffset) * 1e6
let imult_ua = -i(vmult) * 1e6
let reference_error_mv = (v(xb.ra) - v(xb.rb)) * 1e3
print vgm_v vtrip_v unit_trip_v vtrip_error_mv rail_headroom_mv supply_ua ioffset_ua imult_ua reference_error_mv
alter vin acmag = 1
alter vinv acmag = 1
ac lin 1 10meg 10meg
let unit_gm_us = -real(i(vout)) * 1e6
print unit_gm_us
.endc
.end
