ORASIS bias reference start-up with VIN held static
.include cells/orasis.spice

* VIN static at the parameter supply, through the supercapacitor's series resistance
vsrc src 0 {supply}
rsrc src vin 10

* outputs into diode loads like the blocks they feed, all on VIN before the hand-off
xbias vin 0 o_vref o_ldo o_uvlo o_ovp ibias
vmeas vin_m vin 0
xload_vref o_vref o_vref vin_m vin_m sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ldo o_ldo o_ldo vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_uvlo o_uvlo o_uvlo vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ovp o_ovp o_ovp vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1

* zero-current state: core at its rails, st at VSS
* The operating point is solved with these four nodes held, so every other node (the string, the
* outputs and the models' internal nodes) starts consistent. uic would start those at 0 V, and C1's
* internal plate alone then throws st to 1.48 V in the first 10 ns.
.ic v(xbias.n1)=0 v(xbias.rs)=0 v(xbias.n2)={supply} v(xbias.st)=0

.param step_scale = 1
.tran {5m / 2000 * step_scale} 5m
.control
save i(vmeas) i(vsrc) v(xbias.st)
run

* report the bias into the reference and what the block draws from VIN
meas tran iref find i(vmeas) at=4.9m
let iref_na = -iref * 1e9
echo "iref_na = $&iref_na"
meas tran iin find i(vsrc) at=4.9m
let iin_na = -iin * 1e9
echo "iin_na = $&iin_na"
.endc
.end
