ORASIS line regulation at 10 uA
.include cells/orasis.spice
.param vin_dc = {vdd}
.param esr = 0.1

* supply through the supercapacitor's series resistance
vsrc src 0 {vin_dc}
rsrc src vin 10
.include benches/handed_off.inc

* steer the operating point onto the handed-off branch and hold its logic
.include benches/analog_nodeset.inc
.include benches/logic_hold.inc
* ngspice's Sparse solver, not the configuration's KLU, under which this DC sweep through the steered
* state falls back to transient operating points and fails its state check (Design failures, Sign-off
* over CI's time limit)
.option sparse
iload vout 0 10u

.param step_scale = 1
.csparam step_scale = {step_scale}
.control
save v(vout) v(xdut.vsw) v(xdut.xibias.rs) v(disagree)
let start = @vsrc[dc]

set low = 1e3
set high = -1e3
set vsw_error = 0
set rs_low = 1e3

* sweep from the steered point down to 1.6 V and up to 3.3 V
foreach stop 1.6 3.3
  let step = 0.05
  if $stop lt start
    let step = -0.05
  end
  dc vsrc $&start $stop $&step
  let value = vecmin(v(vout))
  if value lt $low
    set low = $&value
  end
  let value = vecmax(v(vout))
  if value gt $high
    set high = $&value
  end
  let value = vecmax(abs(v(xdut.vsw) - v(vout)))
  if value gt $vsw_error
    set vsw_error = $&value
  end
  let value = vecmin(v(xdut.xibias.rs))
  if value lt $rs_low
    set rs_low = $&value
  end
end

* release the holds at the steered point, after the sweeps: every held net must stay at its level by itself
* (reset restores the steered supply and starts the operating point afresh, not from the sweep's end)
reset
let tstep = 100u / 2000 * step_scale
tran $&tstep 100u
meas tran held_wrong find v(disagree) at=100u
meas tran release_vsw find v(xdut.vsw) at=100u
meas tran release_vout find v(vout) at=100u
let release_ok = held_wrong lt 0.5 and abs(release_vsw - release_vout) lt 0.01
echo "release_ok = $&release_ok"
set release_state = $&release_ok

* void the sweep unless every point stayed handed off and the release held
let state_ok = $vsw_error lt 0.01 and $rs_low gt 5m and $release_state
echo "state_ok = $&state_ok"
if state_ok
  let line_mv = ($high - $low) * 1000
  echo "line_mv = $&line_mv"
end
.endc
.end
