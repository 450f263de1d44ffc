ORASIS reference on the regulated rail
* the reference alone, supplied from vsw as it is once handed off (VOUT less the multiplexer's
* drop of under 3 mV, so vreg at each corner), biased at both ends of the bias reference's spread
.param ibias = 10n
vsw vsw 0 {vreg}
xref vsw 0 ib_vref vref vref
ibias ib_vref 0 {ibias}

* comparator and amplifier gates on vref
cload vref 0 1p

.control
op
let vref_v = v(vref)
echo "vref_v = $&vref_v"
.endc
.end
