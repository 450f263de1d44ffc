ORASIS load step after the load was released
.include cells/orasis.spice
.param vin_dc = {vdd}
.param esr = 0.1

vsrc src 0 {vin_dc}
rsrc src vin 10
.include benches/handed_off.inc

* 200 uA released at 0.3 ms, then 1 uA, then 200 uA again after the wait
iload vout 0 pwl(0 200u 0.3m 200u 0.301m 0 {0.3m + wait} 0 {0.301m + wait} 1u {0.8m + wait} 1u {0.801m + wait} 200u)

.tran 10u {1.8m + wait}
.meas tran vbefore find v(vout) at={0.8m + wait}
.meas tran vmin min v(vout) from={0.8m + wait} to={1.8m + wait}
.control
save v(vout) v(xdut.vsw)
run
meas tran chk_vout avg v(vout) from=0.2m to=0.3m
meas tran chk_vsw avg v(xdut.vsw) from=0.2m to=0.3m
let state_ok = abs(chk_vsw - chk_vout) lt 0.01
echo "state_ok = $&state_ok"
if state_ok
  let undershoot_mv = (chk_vout - vmin) * 1000
  let droop_mv = (vbefore - vmin) * 1000
  echo "undershoot_mv = $&undershoot_mv"
  echo "droop_mv = $&droop_mv"
end
.endc
.end
