ORASIS load step after the load was released
.include cells/orasis.spice
.param vin_dc = {vdd}
.param esr = 0.1

vsrc src 0 {vin_dc}
rsrc src vin 10
.include benches/handed_off.inc

* start from the handed-off state: logic held for the operating point, analog nets steered
.include benches/analog_nodeset.inc
.include benches/logic_ic.inc

* 200 uA at the operating point, released at 0.5 ms,
* then 1 uA after the wait and a step to 200 uA 0.5 ms later
iload vout 0 pwl(0 200u 0.5m 200u 0.501m 0 {0.5m + wait} 0 {0.501m + wait} 1u {1m + wait} 1u {1.001m + wait} 200u)

.param step_scale = 1
.tran {(2m + wait) / 2000 * step_scale} {2m + wait}

* the wait as a source value, for the control script
vwait wait_value 0 {wait}

.control
save v(vout) v(xdut.vsw)
run
let step_at = @vwait[dc] + 1m
let step_end = step_at + 1m
meas tran vbefore find v(vout) at=$&step_at
meas tran vmin min v(vout) from=$&step_at to=$&step_end
meas tran chk_vout avg v(vout) from=0.4m to=0.5m
meas tran chk_vsw avg v(xdut.vsw) from=0.4m to=0.5m
let state_ok = abs(chk_vsw - chk_vout) lt 0.01
echo "state_ok = $&state_ok"

* undershoot below the level just before the step, and below the level regulated at 200 uA
if state_ok
  let undershoot_mv = (vbefore - vmin) * 1000
  let below_regulated_mv = (chk_vout - vmin) * 1000
  echo "undershoot_mv = $&undershoot_mv"
  echo "below_regulated_mv = $&below_regulated_mv"
end
.endc
.end
