ORASIS reference on the regulated rail
* the reference alone, supplied from vreg as it is once handed off, biased by an ideal sink
vsw vsw 0 {vreg}
xref vsw 0 ib_vref vref vref
ibias ib_vref 0 10n

* comparator and amplifier gates on vref
cload vref 0 1p

.control
op
let vref_v = v(vref)
echo "vref_v = $&vref_v"
.endc
.end
