ORASIS cold start from zero
.include cells/orasis.spice

* supply ramp through the supercapacitor's series resistance
vsrc src 0 pwl(0 0 1m {vdd})
rsrc src vin 10

* output: 1 uF with ESR, 10 uA at 1.2 V, sense tied at the capacitor
xdut vin vout vout 0 orasis
cout vout cesr 1u
resr cesr 0 0.1
rload vout 0 120k

* robustness reruns halve the step limit and save every node of the cold-start plot
.param step_scale = 1
.param plot_save = 0
.csparam plot_save = {plot_save}

.csparam ramp_top = {vdd}
.tran {6m / 2000 * step_scale} 6m
.control
if plot_save
  save v(vin) v(vout) v(xdut.vsw) v(xdut.vref) v(xdut.ready_n) v(xdut.uvlo_ok) v(xdut.ea_ok) v(xdut.ea_flag) v(xdut.xldo.ea_out) v(xdut.xldo.pg) v(xdut.xibias.rs)
else
  save v(vin) v(vout) v(xdut.vsw) v(xdut.vref) v(xdut.ready_n) v(xdut.uvlo_ok) v(xdut.ea_ok)
end
run
meas tran vout_v find v(vout) at=6m
meas tran vsw_v find v(xdut.vsw) at=6m
let vsw_offset_mv = abs(vsw_v - vout_v) * 1000
echo "vsw_offset_mv = $&vsw_offset_mv"

* lowest VIN on the rising ramp at which uvlo_ok is above half of VIN; below 0.2 V of VIN no gate
* switches, and a ramp with no early rise reads the corner's VIN
let early = v(xdut.uvlo_ok) gt (v(vin) / 2) and v(vin) gt 0.2 and time lt 1m
let early_vin = v(vin) + 100 * (1 - early)
let uvlo_early_v = vecmin(early_vin)
if uvlo_early_v gt 50
  let uvlo_early_v = ramp_top
end
echo "uvlo_early_v = $&uvlo_early_v"

* write the waveforms of the datasheet plot into the run folder
if plot_save
  set wr_singlescale
  set wr_vecnames
  wrdata plot_coldstart.dat v(vin) v(vout) v(xdut.vsw) v(xdut.ready_n)
end
.endc
.end
