ORASIS output noise at 10 uA, estimated from .noise
* ngspice's devices make no noise in a transient, so no time-domain figure backs this estimate.
.include cells/orasis.spice
.param vin_dc = {vdd}
.param esr = 0.1

* supply through the supercapacitor's series resistance
vsrc src 0 dc {vin_dc} ac 1
rsrc src vin 10
.include benches/handed_off.inc

* steer the operating point onto the handed-off branch and hold its logic
.include benches/analog_nodeset.inc
.include benches/logic_hold.inc
iload vout 0 10u

.param step_scale = 1
.csparam step_scale = {step_scale}
.control
* check that the operating point is handed off with every held net at its level
op
let op_ok = abs(v(xdut.vsw) - v(vout)) lt 0.01 and v(xdut.xibias.rs) gt 5m and v(vout) gt 1.1 and v(disagree) lt 0.5
set op_state = $&op_ok

* integrate the output noise from 10 Hz to 100 kHz and read its density at point 40 (1 kHz)
noise v(vout) vsrc dec 20 10 100k
setplot noise1
let grid_ok = abs(frequency[40] / 1k - 1) lt 1e-6 and vecmin(onoise_spectrum) gt 0
set grid_state = $&grid_ok
let value = onoise_spectrum[40] * 1e9
set density_1k = $&value
setplot noise2
let value = onoise_total * 1e6
set total_uv = $&value

* release the holds at the steered point: every held net must stay at its level by itself
* The save list is set only here, because one set before the noise run leaves it no vectors.
reset
save v(vout) v(xdut.vsw) v(disagree)
let tstep = 100u / 2000 * step_scale
tran $&tstep 100u
meas tran held_wrong find v(disagree) at=100u
meas tran release_vsw find v(xdut.vsw) at=100u
meas tran release_vout find v(vout) at=100u
let release_ok = held_wrong lt 0.5 and abs(release_vsw - release_vout) lt 0.01

* report the noise only if the point stayed handed off
let state_ok = $op_state and $grid_state and release_ok
echo "state_ok = $&state_ok"
if state_ok
  echo "noise_uv_rms = $total_uv"
  echo "noise_1k_nv_rthz = $density_1k"
end
.endc
.end
