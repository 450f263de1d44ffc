ORASIS start-up time from a 1 ms supply ramp
.include cells/orasis.spice

* supply ramp from zero to vdd in 1 ms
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
save v(vout) v(xdut.ready_n)
run
meas tran vfinal find v(vout) at=6m
let deviation = abs(v(vout) - vfinal) / vfinal
meas tran settle when deviation=0.02 cross=last
let settle_ms = settle * 1000
echo "settle_ms = $&settle_ms"
meas tran vpeak max v(vout)
let overshoot_mv = (vpeak - vfinal) * 1000
echo "overshoot_mv = $&overshoot_mv"
.endc
.end
