ORASIS cold-start inrush
.include cells/orasis.spice

* supply ramp through the supercapacitor's series resistance
vsrc src 0 pwl(0 0 1m {vdd})
rsrc src vin 10

* output: 1 uF with ESR, 10 uA at 1.2 V, sense tied at the capacitor
xdut vin vout vout 0 orasis
cout vout cesr 1u
resr cesr 0 0.1
rload vout 0 120k

.param step_scale = 1
.tran {6m / 2000 * step_scale} 6m
.control
save v(vin) v(vout) v(xdut.vsw) i(vsrc)
run

* check that the start ends handed off
meas tran vout_v find v(vout) at=6m
meas tran vsw_v find v(xdut.vsw) at=6m
let start_ok = abs(vsw_v - vout_v) lt 0.01 and vout_v gt 1.14 and vout_v lt 1.26
echo "state_ok = $&start_ok"

* find the largest current drawn from the source and the last time it is reached
let drawn = -i(vsrc)
let peak = vecmax(drawn)
let at_peak = time * (drawn ge peak)
let inrush_ma = peak * 1000
let inrush_at_ms = vecmax(at_peak) * 1000
echo "inrush_ma = $&inrush_ma"
echo "inrush_at_ms = $&inrush_at_ms"
.endc
.end
