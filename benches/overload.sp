ORASIS overload and supply sag: ready_n edges
.include cells/orasis.spice
.param vin_dc = {vdd}
.param esr = 0.1
.param sag = 0

* sag = 0 ramps the load 200 uA to 1 mA over 10 ms; sag = 1 lets VIN fall to 1.3 V at 200 uA
vsrc src 0 pwl(0 {vin_dc} 0.5m {vin_dc} 10.5m {vin_dc - sag * (vin_dc - 1.3)})
rsrc src vin 10
.include benches/handed_off.inc

* start from the handed-off state: logic held for the operating point, analog nets steered
.include benches/analog_nodeset.inc
.include benches/logic_ic.inc
iload vout 0 pwl(0 200u 0.5m 200u 10.5m {200u + (1 - sag) * 800u})

.param step_scale = 1
.csparam step_scale = {step_scale}
.tran {11m / 2000 * step_scale} 11m
.control
save v(vin) v(vout) v(xdut.vsw) v(xdut.ready_n)
let tstep = 11m / 2000 * step_scale
tran $&tstep 11m
meas tran chk_vout avg v(vout) from=0.2m to=0.5m
meas tran chk_vsw avg v(xdut.vsw) from=0.2m to=0.5m
let state_ok = abs(chk_vsw - chk_vout) lt 0.01
echo "state_ok = $&state_ok"

* count the edges of ready_n against half the supply; a run that did not start handed off counts 99
let high = v(xdut.ready_n) gt (v(vin) / 2)
let n = length(high)
let step = high[1,n-1] - high[0,n-2]
let rises = mean(step gt 0) * length(step)
let falls = mean(step lt 0) * length(step)
echo "rises = $&rises"
echo "falls = $&falls"
let ready_edges = 99
if state_ok
  let ready_edges = rises
  if falls gt rises
    let ready_edges = falls
  end
end
echo "ready_edges = $&ready_edges"
.endc
.end
