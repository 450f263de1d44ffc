ORASIS start-up of the whole regulator with VIN held static
.include cells/orasis.spice

* VIN up in 1 ms through the supercapacitor's series resistance, then held at the supply (the corner's VIN unless set)
.param supply = {vdd}
vsrc src 0 pwl(0 0 1m {supply})
rsrc src vin 10

* output: 1 uF with ESR, 10 uA at 1.2 V, sense tied at the capacitor
xdut vin vout vout 0 orasis
cout vout cesr 1u
resr cesr 0 0.1
rload vout 0 120k

* Zero-current state. No operating point of the unbiased regulator converges at every corner, so
* VIN is brought up while bench holds keep the bias core at its rails (n1 at VSS, n2 at VIN) and
* three nodes that a ramp would lift (st, the guard node gd and nob) at VSS, their worst level
* with VIN static: the start-up off, the guard open and nob reading a bias. The holds
* conduct 100 uS and open to 0.1 nS over 1 us at release, 1 ms after VIN has settled.
.param release = 2m
.func hold_g() {100u * (1 - min(max((time - release) / 1u, 0), 1)) + 0.1n}
vhold_low hold_low 0 0
bhold_n1 xdut.xibias.n1 hold_low i=(v(xdut.xibias.n1) - v(hold_low)) * hold_g()
bhold_n2 xdut.xibias.n2 vin i=(v(xdut.xibias.n2) - v(vin)) * hold_g()
bhold_st xdut.xibias.st hold_low i=(v(xdut.xibias.st) - v(hold_low)) * hold_g()
bhold_gd xdut.xuvlo.gd hold_low i=(v(xdut.xuvlo.gd) - v(hold_low)) * hold_g()
bhold_nob xdut.xldo.nob hold_low i=(v(xdut.xldo.nob) - v(hold_low)) * hold_g()

.param step_scale = 1
.tran {12m / 2000 * step_scale} 12m
.control
save v(vin) v(vout) v(xdut.vsw) v(xdut.vref) v(xdut.ready_n) v(xdut.uvlo_ok) v(xdut.ea_ok) v(xdut.xibias.rs) v(xdut.xuvlo.gd) v(xdut.xldo.nob) v(xdut.xovp.drive)
run

* bias before and after the release
meas tran rs_held find v(xdut.xibias.rs) at=1.99m
let rs_held_mv = rs_held * 1000
echo "rs_held_mv = $&rs_held_mv"
meas tran rs_end find v(xdut.xibias.rs) at=12m
let rs_mv = rs_end * 1000
echo "rs_mv = $&rs_mv"

* regulation and hand-off at the end
meas tran vout_v find v(vout) at=12m
meas tran vsw_v find v(xdut.vsw) at=12m
let vsw_offset_mv = abs(vsw_v - vout_v) * 1000
echo "vsw_offset_mv = $&vsw_offset_mv"
meas tran vout_max_v max v(vout) from=2m to=12m
meas tran ready_end_v find v(xdut.ready_n) at=12m

* guard: uvlo_ok above half of VIN while the bias runs and vref is still below 0.5 V
* The held guard node leaves uvlo_ok high with no bias at the release, which arms nothing, so only
* the time after the core carries current (rs above 10 mV) counts.
let early = v(xdut.uvlo_ok) gt (v(vin) / 2) and v(xdut.vref) lt 0.5 and v(xdut.xibias.rs) gt 10m and time gt 2m
meas tran uvlo_before_vref max early

* shunt gate after the release
meas tran drive_max_v max v(xdut.xovp.drive) from=2m to=12m
meas tran gd_end_v find v(xdut.xuvlo.gd) at=12m
meas tran nob_end_v find v(xdut.xldo.nob) at=12m
.endc
.end
