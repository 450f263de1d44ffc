ORASIS reference supply current
.include cells/orasis.spice

* reference on vdd with the ideal 10 nA bias of the block bench
vsw_ideal vsw_ideal 0 {vdd}
xref_ideal vsw_ideal 0 ib_ideal vref_ideal vref
ibias_ideal ib_ideal 0 10n
cload_ideal vref_ideal 0 1p

* reference on vreg with the ideal bias, as in the reference's own sign-off
vsw_reg vsw_reg 0 {vreg}
xref_reg vsw_reg 0 ib_reg vref_reg vref
ibias_reg ib_reg 0 10n
cload_reg vref_reg 0 1p

* reference on vdd with the bias reference from VIN
vin vin 0 {vdd}
vsw vsw 0 {vdd}
xbias vin 0 ib_vref ib_ldo ib_uvlo ib_ovp ibias
xref vsw 0 ib_vref vref vref
xload_ldo ib_ldo ib_ldo vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_uvlo ib_uvlo ib_uvlo vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ovp ib_ovp ib_ovp vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
cload vref 0 1p

.control
op
let iref_ideal_na = -i(vsw_ideal) * 1e9
let vref_ideal_v = v(vref_ideal)
let vref_vreg_v = v(vref_reg)
let iref_vreg_na = -i(vsw_reg) * 1e9
let iref_na = -i(vsw) * 1e9
let vref_v = v(vref)
echo "iref_ideal_na = $&iref_ideal_na"
echo "vref_ideal_v = $&vref_ideal_v"
echo "vref_vreg_v = $&vref_vreg_v"
echo "iref_vreg_na = $&iref_vreg_na"
echo "iref_na = $&iref_na"
echo "vref_v = $&vref_v"
.endc
.end
