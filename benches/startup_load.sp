ORASIS cold start into the full load
.include cells/orasis.spice

* supply ramp from zero to vdd in 1 ms
vsrc src 0 pwl(0 0 1m {vdd})
rsrc src vin 10

* output: 1 uF with ESR, sense tied at the capacitor
xdut vin vout vout 0 orasis
cout vout cesr 1u
resr cesr 0 0.1

* 200 uA drawn from the start; the sink fades below about 0.1 V so that it never pulls VOUT under VSS
bload vout 0 i = 200u * (1 - exp(-max(v(vout), 0) / 30m))

.param step_scale = 1
.tran {8m / 2000 * step_scale} 8m
.control
save v(vout)
run

* VOUT 7 ms after the ramp, and the time from which it stays within 2% of that value
meas tran vout_v find v(vout) at=8m
let deviation = abs(v(vout) - vout_v) / vout_v
meas tran settle when deviation=0.02 cross=last
let settle_ms = settle * 1000
echo "settle_ms = $&settle_ms"
.endc
.end
