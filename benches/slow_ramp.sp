ORASIS start-up on a slow supply ramp
.include cells/orasis.spice

* supercapacitor charged from zero to vdd over the ramp time, then 30 ms held
.param ramp = 100m
vsrc src 0 pwl(0 0 {ramp} {vdd})
rsrc src vin 10

* output: 1 uF with ESR, 10 uA at 1.2 V, sense tied at the capacitor
xdut vin vout vout 0 orasis
cout vout cesr 1u
resr cesr 0 0.1
rload vout 0 120k

.param step_scale = 1
.param settle_end = {ramp + 30m}
.csparam settle_end = {settle_end}
.tran {settle_end / 2000 * step_scale} {settle_end}
.control
save v(vin) v(vout) v(xdut.vsw) v(xdut.vref) v(xdut.uvlo_ok) v(xdut.ready_n)
run
meas tran vout_v find v(vout) at=$&settle_end
meas tran vsw_v find v(xdut.vsw) at=$&settle_end
let vsw_offset_mv = abs(vsw_v - vout_v) * 1000
echo "vsw_offset_mv = $&vsw_offset_mv"
.endc
.end
