ORASIS overload and supply sag: ready_n edges
.include cells/orasis.spice
.param vin_dc = {vdd}
.param esr = 0.1
.param sag = 0

* Run 1 ramps the load 200 uA to 1 mA over 10 ms; run 2 lets VIN fall to 1.3 V at 200 uA
vsrc src 0 pwl(0 {vin_dc} 0.5m {vin_dc} 10.5m {vin_dc - sag * (vin_dc - 1.3)})
rsrc src vin 10
.include benches/handed_off.inc

* start from the handed-off state: logic held for the operating point, analog nets steered
.include benches/analog_nodeset.inc
.include benches/logic_ic.inc
* ngspice's Sparse solver, not the configuration's KLU: with KLU the gmin stepping of this steered
* operating point fails at slow or tt and falls back to a transient one (Design failures, Sign-off over
* CI's time limit)
.option sparse
iload vout 0 pwl(0 200u 0.5m 200u 10.5m {200u + (1 - sag) * 800u})

.param step_scale = 1
.csparam step_scale = {step_scale}
.tran {11m / 2000 * step_scale} 11m
.control
save v(vin) v(vout) v(xdut.vsw) v(xdut.ready_n)
set edges = ( )
foreach run 0 1
  alterparam sag = $run
  reset
  let tstep = 11m / 2000 * step_scale
  tran $&tstep 11m
  meas tran chk_vout avg v(vout) from=0.2m to=0.5m
  meas tran chk_vsw avg v(xdut.vsw) from=0.2m to=0.5m
  let state_ok = abs(chk_vsw - chk_vout) lt 0.01
  echo "state_ok_$run = $&state_ok"

* count the edges of ready_n against half the supply
  let high = v(xdut.ready_n) gt (v(vin) / 2)
  let n = length(high)
  let step = high[1,n-1] - high[0,n-2]
  let rises = mean(step gt 0) * length(step)
  let falls = mean(step lt 0) * length(step)
  if state_ok
    set edges = ( $edges $&rises $&falls )
  else
    set edges = ( $edges 99 99 )
  end
  echo "rises_$run = $&rises"
  echo "falls_$run = $&falls"
end
let ready_edges = 0
foreach count $edges
  if $count gt ready_edges
    let ready_edges = $count
  end
end
echo "ready_edges = $&ready_edges"
.endc
.end
