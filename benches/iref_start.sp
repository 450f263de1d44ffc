ORASIS bias reference start-up from a slow supply ramp
.include cells/orasis.spice

* VIN from zero to the corner's VIN over 10 ms, through the supercapacitor's series resistance
vsrc src 0 pwl(0 0 10m {vdd})
rsrc src vin 10

* outputs into diode loads like the blocks they feed, all on VIN before the hand-off
xbias vin 0 o_vref o_ldo o_uvlo o_ovp ibias
vmeas vin_m vin 0
xload_vref o_vref o_vref vin_m vin_m sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ldo o_ldo o_ldo vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_uvlo o_uvlo o_uvlo vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ovp o_ovp o_ovp vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1

.param step_scale = 1
.tran {11m / 2000 * step_scale} 11m
.control
save v(vin) i(vmeas)
run
meas tran iref find i(vmeas) at=10.9m
let iref_na = -iref * 1e9
echo "iref_na = $&iref_na"
.endc
.end
