* gm_cell self-biased on the pinned rail
vrail vgm 0 {vdd-0.06}
xdut out out vgm 0 gm_cell
iprobe 0 out dc 0 ac 1

.control
op
let trip_v = v(out)
let current_ua = -i(vrail) * 1e6
print trip_v current_ua
ac lin 1 10k 10k
let conductance_us = 1e6 / real(v(out))
print conductance_us
.endc
.end
