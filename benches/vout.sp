ORASIS output voltage over supply and load
.include cells/orasis.spice
.param vin_dc = {vdd}
.param esr = 0.1

* VIN swept slowly through the range at no load, then back at 200 uA, so that every point is a
* quasi-static state reached from the one before; a DC sweep needed minutes a point at slow
vsrc vin 0 pwl(0 {vin_dc} 0.3m {vin_dc} 1.3m 1.6 4.3m 3.3 7.5m 3.3 10.5m 1.6 11m 1.6)
.include benches/handed_off.inc

* start from the handed-off state: logic held for the operating point, analog nets steered
.include benches/analog_nodeset.inc
.include benches/logic_ic.inc

* load: none, then ramped to 200 uA over 1 ms at the top of the range; the ramp and the 1.4 ms
* after it are a load transient, which the load_step row judges, so they are left out here
iload vout 0 pwl(0 0 4.6m 0 5.6m 200u)

.tran 10u 11m
.control
save v(vin) v(vout) v(xdut.vsw) v(xdut.xibias.rs) v(xdut.ready_n)
run

* void the run unless it stays handed off throughout: vsw on VOUT, bias up, ready_n low
let vsw_error = abs(v(xdut.vsw) - v(vout))
meas tran vsw_error_max max vsw_error from=0.2m to=11m
meas tran rs_min min v(xdut.xibias.rs) from=0.2m to=11m
let ready_share = v(xdut.ready_n) / v(vin)
meas tran ready_max max ready_share from=0.2m to=11m
let state_ok = vsw_error_max lt 0.01 and rs_min gt 5m and ready_max lt 0.5
echo "state_ok = $&state_ok"
if state_ok
  meas tran low_unloaded min v(vout) from=0.3m to=4.6m
  meas tran high_unloaded max v(vout) from=0.3m to=4.6m
  meas tran low_loaded min v(vout) from=7m to=11m
  meas tran high_loaded max v(vout) from=7m to=11m
  let vout_min_v = min(low_unloaded, low_loaded)
  let vout_max_v = max(high_unloaded, high_loaded)
  echo "vout_min_v = $&vout_min_v"
  echo "vout_max_v = $&vout_max_v"
end
.endc
.end
