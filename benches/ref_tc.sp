ORASIS reference drift over temperature
.include cells/orasis.spice

* reference on the regulated rail, bias from VIN
vsw vsw 0 {vreg}
vin vin 0 {vdd}
xbias vin 0 ib_vref ib_ldo ib_uvlo ib_ovp ibias
xref vsw 0 ib_vref vref vref

* the other bias outputs into diode loads
xload_ldo ib_ldo ib_ldo vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_uvlo ib_uvlo ib_uvlo vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ovp ib_ovp ib_ovp vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1

* comparator and amplifier gates on vref
cload vref 0 1p

.control
save v(vref)
dc temp 0 70 5
meas dc vmax max v(vref)
meas dc vmin min v(vref)
meas dc vavg avg v(vref)
let drift_ppm_c = (vmax - vmin) / (vavg * 70) * 1e6
echo "drift_ppm_c = $&drift_ppm_c"
.endc
.end
