ORASIS quiescent current at 3.3 V with no load
.include cells/orasis.spice
.param vin_dc = {3.3 + 0}
.param esr = 0.1

* stiff 3.3 V supply through an ammeter
* supply through the supercapacitor's series resistance
vsrc src 0 {vin_dc}
rsrc src vin 10
.include benches/handed_off.inc

* start from the handed-off state: logic held for the operating point, analog nets steered
.include benches/analog_nodeset.inc
.include benches/logic_ic.inc
* KLU again after the steered include's Sparse: this operating point holds under KLU at tt and fast,
* and the runs take a fraction of the time with the same figures (Design failures, Sign-off over CI's
* time limit with the cold loop rows)
.option klu

.param step_scale = 1
.tran {2m / 2000 * step_scale} 2m
.control
save v(vout) v(xdut.vsw) v(xdut.xibias.rs) i(vsrc) i(vpin_out) i(vpin_sense)
run

* void the run unless it starts in the handed-off state
let delivered = i(vpin_out)
let drawn = i(vpin_sense)
meas tran chk_vout avg v(vout) from=0.1m to=0.2m
meas tran chk_vsw avg v(xdut.vsw) from=0.1m to=0.2m
meas tran chk_rs avg v(xdut.xibias.rs) from=0.1m to=0.2m
meas tran chk_delivered avg delivered from=0.1m to=0.2m
meas tran chk_drawn avg drawn from=0.1m to=0.2m
let state_ok = abs(chk_vsw - chk_vout) lt 0.01 and chk_rs gt 5m and abs(chk_delivered - chk_drawn) lt 0.1 * abs(chk_drawn)
echo "state_ok = $&state_ok"
if state_ok
  meas tran iin avg i(vsrc) from=0.5m to=2m
  let iq_ua = -iin * 1e6
  echo "iq_ua = $&iq_ua"
end
.endc
.end
