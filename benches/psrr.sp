ORASIS supply rejection at 10 and 200 uA
.include cells/orasis.spice
.param vin_dc = {vdd}
.param esr = 0.1
.param iload = 10u

* supply through the supercapacitor's series resistance
vsrc src 0 dc {vin_dc} ac 1
rsrc src vin 10
.include benches/handed_off.inc

* steer the operating point onto the handed-off branch and hold its logic
.include benches/analog_nodeset.inc
.include benches/logic_hold.inc
iload vout 0 {iload}

.param step_scale = 1
.csparam step_scale = {step_scale}
.control
save v(vin) v(vout) v(xdut.vsw) v(xdut.xibias.rs) v(disagree)
set all_state = 1

foreach microamps 10 200
  let amps = $microamps * 1e-6
  alterparam iload = $&amps
  reset

* check that the operating point is handed off with every held net at its level
  op
  let op_ok = abs(v(xdut.vsw) - v(vout)) lt 0.01 and v(xdut.xibias.rs) gt 5m and v(vout) gt 1.1 and v(disagree) lt 0.5
  set op_state = $&op_ok

* read the rejection from VIN to VOUT at points 20, 40 and 60 of the sweep (100 Hz, 1 kHz, 10 kHz)
  ac dec 20 10 100k
  let rejection_db = vdb(vin) - vdb(vout)
  let grid_ok = abs(frequency[20] / 100 - 1) lt 1e-6 and abs(frequency[40] / 1k - 1) lt 1e-6 and abs(frequency[60] / 10k - 1) lt 1e-6
  set grid_state = $&grid_ok
  let value = rejection_db[20]
  set psrr_100 = $&value
  let value = rejection_db[40]
  set psrr_1k = $&value
  let value = rejection_db[60]
  set psrr_10k = $&value

* release the holds at the steered point: every held net must stay at its level by itself
  reset
  let tstep = 100u / 2000 * step_scale
  tran $&tstep 100u
  meas tran held_wrong find v(disagree) at=100u
  meas tran release_vsw find v(xdut.vsw) at=100u
  meas tran release_vout find v(vout) at=100u
  let release_ok = held_wrong lt 0.5 and abs(release_vsw - release_vout) lt 0.01

* report this load only if it stayed handed off
  let load_ok = $op_state and $grid_state and release_ok
  echo "state_ok_{$microamps}ua = $&load_ok"
  if load_ok
    echo "psrr_100_db_{$microamps}ua = $psrr_100"
    echo "psrr_1k_db_{$microamps}ua = $psrr_1k"
    echo "psrr_10k_db_{$microamps}ua = $psrr_10k"
  else
    set all_state = 0
  end
end

echo "state_ok = $all_state"
.endc
.end
