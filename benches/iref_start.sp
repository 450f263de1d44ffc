ORASIS bias reference start-up from a slow supply ramp
.include cells/orasis.spice

* supply ramp from zero to the regulated rail
vsw sup 0 pwl(0 0 10m {vreg})
rsw sup vsw 1k

* outputs into diode loads like the blocks they feed: the reference on the
* regulated rail, the regulator and the supervisors on VIN
vin vin 0 {vdd}
xbias vsw 0 o_vref o_ldo o_uvlo o_ovp ibias
vmeas vsw_m vsw 0
xload_vref o_vref o_vref vsw_m vsw_m sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ldo o_ldo o_ldo vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_uvlo o_uvlo o_uvlo vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ovp o_ovp o_ovp vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1

.param step_scale = 1
.tran {11m / 10000 * step_scale} 11m
.control
save v(vsw) i(vmeas)
run
meas tran iref find i(vmeas) at=10.9m
let iref_na = -iref * 1e9
echo "iref_na = $&iref_na"
.endc
.end
