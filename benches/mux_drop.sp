ORASIS multiplexer drop from VOUT to vsw
* the switch alone, handed off, with its neighbours as sources:
* VOUT is the regulated rail at the ends of its window (vout_level), ready_n is the NAND's
* full-swing output (at VSS once handed off), and the load is the reference's current (iref)
.param vout_level = {vreg}
.param iref = 200n
vin vin 0 {vdd}
vout vout 0 {vout_level}
vready ready_n 0 0
xmux vin vout ready_n vsw 0 supply_mux
iref vsw 0 {iref}

.control
op
let drop_mv = (v(vout) - v(vsw)) * 1000
echo "drop_mv = $&drop_mv"
.endc
.end
