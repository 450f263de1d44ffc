ORASIS cold start with VSENSE left open
.include cells/orasis.spice

vsrc src 0 pwl(0 0 1m {vdd})
rsrc src vin 10

* VSENSE reaches only a pad's worth of capacitance
xdut vin vout vsense 0 orasis
cpad vsense 0 100f
cout vout cesr 1u
resr cesr 0 0.1
rload vout 0 120k

.param step_scale = 1
.tran {6m / 2000 * step_scale} 6m
.control
save v(vout) v(vsense)
run
meas tran vout_v find v(vout) at=6m
.endc
.end
