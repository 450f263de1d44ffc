ORASIS multiplexer drop from VOUT to vsw
* the switch alone, handed off: ready_n low, VIN at the supply, VOUT at the regulated rail
vin vin 0 {vdd}
vout vout 0 {vreg}
vready ready_n 0 0
xmux vin vout ready_n vsw 0 supply_mux

* the reference's current, with margin over its 130 nA budget
iref vsw 0 200n

.control
op
let drop_mv = (v(vout) - v(vsw)) * 1000
echo "drop_mv = $&drop_mv"
.endc
.end
