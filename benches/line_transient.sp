ORASIS VIN edges after the hand-off
.include cells/orasis.spice
.param esr = 0.1
.param iload = 10u

* supply through the supercapacitor's 1 Ohm: cold start to 1.6 V, then 1.6 to 3.3 V and back with 10 us edges
vsrc src 0 pwl(0 0 1m 1.6 7m 1.6 7.01m 3.3 10m 3.3 10.01m 1.6 13m 1.6)
rsrc src vin 1

xdut vin vout vout 0 orasis
cout vout cesr 1u
resr cesr 0 {esr}

* load: ramped in after the hand-off, so that the cold start sees no current sink
iload vout 0 pwl(0 0 5m 0 5.5m {iload})

.param step_scale = 1
.csparam step_scale = {step_scale}
.tran {13m / 2000 * step_scale} 13m
.control
save v(vin) v(vout) v(xdut.vsw) v(xdut.xibias.rs) v(xdut.ready_n)
run

* the run counts only if it is handed off before the first edge
meas tran chk_vout avg v(vout) from=6.5m to=7m
meas tran chk_vsw avg v(xdut.vsw) from=6.5m to=7m
meas tran chk_rs avg v(xdut.xibias.rs) from=6.5m to=7m
meas tran chk_ready max v(xdut.ready_n) from=6.5m to=7m
let state_ok = abs(chk_vsw - chk_vout) lt 0.01 and chk_rs gt 5m and chk_ready lt 0.8
echo "state_ok = $&state_ok"

if state_ok
  meas tran vout_low min v(vout) from=6.5m to=13m
  meas tran vout_high max v(vout) from=6.5m to=13m
  let vout_min_v = vout_low
  let vout_max_v = vout_high
  echo "vout_min_v = $&vout_min_v"
  echo "vout_max_v = $&vout_max_v"

* count the edges of ready_n against half the supply from 6.5 ms on
  let high = v(xdut.ready_n) gt (v(vin) / 2)
  let late = time ge 6.5m
  let n = length(high)
  let step = abs(high[1,n-1] - high[0,n-2]) * late[1,n-1]
  let ready_edges = mean(step) * length(step)
  echo "ready_edges = $&ready_edges"
end
.endc
.end
