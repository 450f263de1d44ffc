ORASIS over-voltage clamp with 1 mA forced into VIN
.include cells/orasis.spice
.param vin_dc = {vdd}
.param esr = 0.1

* The supercapacitor sits at vdd with the regulator handed off when 1 mA of excess
* harvester current arrives at 0.1 ms.
iforce 0 vin pwl(0 0 0.1m 0 0.11m 1m)
cin vin 0 1u
.include benches/handed_off.inc
rload vout 0 120k

* start from the handed-off state: VIN and the logic held for the operating point, analog nets steered
.ic v(vin)={vin_dc}
.include benches/analog_nodeset.inc
.include benches/logic_ic.inc

.param step_scale = 1
.tran {4m / 2000 * step_scale} 4m
.control
save v(vin) v(vout) v(xdut.vsw) v(xdut.ovp_tap) v(xdut.vref)
run
meas tran chk_vout avg v(vout) from=50u to=0.1m
meas tran chk_vsw avg v(xdut.vsw) from=50u to=0.1m
let state_ok = abs(chk_vsw - chk_vout) lt 0.01 and chk_vout gt 1.1
echo "state_ok = $&state_ok"
if state_ok
  meas tran vin_max_v max v(vin)
  meas tran vin_end_v find v(vin) at=4m

* A clamp that settles holds VIN flat by the last millisecond; a relaxing one saws there.
  meas tran vin_top max v(vin) from=3m to=4m
  meas tran vin_bottom min v(vin) from=3m to=4m
  let ripple_mv = (vin_top - vin_bottom) * 1000
  echo "ripple_mv = $&ripple_mv"

* Tap minus vref over the same millisecond, the comparator's offset once the clamp has settled
  let tap_error = v(xdut.ovp_tap) - v(xdut.vref)
  meas tran tap_error_avg avg tap_error from=3m to=4m
  let offset_mv = tap_error_avg * 1000
  echo "offset_mv = $&offset_mv"
end
.endc
.end
