* gm_cell mismatch sample across a trim search
.param trim=1
vrail vgm 0 {vdd-0.06}
xdut out out vgm 0 gm_cell
rtrim vgm probe {trim*10k}
vprobe probe 0 0

.control
op
let delvto_start_mv = @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[delvto] * 1e3
let trip_start_v = v(out)
print delvto_start_mv trip_start_v
alterparam trim=2
reset
op
let delvto_reset_mv = @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[delvto] * 1e3
let trip_reset_v = v(out)
let trim_reset_kohm = (v(vgm) / i(vprobe)) / 1e3
print delvto_reset_mv trip_reset_v trim_reset_kohm
alter vprobe dc = 0.1
op
let delvto_alter_mv = @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[delvto] * 1e3
let trip_alter_v = v(out)
let probe_alter_ua = -i(vprobe) * 1e6
print delvto_alter_mv trip_alter_v probe_alter_ua
.endc
.end
