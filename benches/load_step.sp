ORASIS load step 1 to 200 uA with a 1 us edge
.include cells/orasis.spice
.param vin_dc = {vdd}
.param esr = 0.1

vsrc src 0 {vin_dc}
rsrc src vin 10
.include benches/handed_off.inc

* start from the handed-off state: logic held for the operating point, analog nets steered
.include benches/analog_nodeset.inc
.include benches/logic_ic.inc

* load: 1 uA, stepping to 200 uA at 0.3 ms
iload vout 0 pwl(0 1u 0.3m 1u 0.301m 200u)

* robustness reruns halve the step limit and save every node of the cold-start plot
* The datasheet plot also steps the load back to 1 uA at 4.3 ms, once VOUT has recovered, and runs on
* to 8.3 ms. Both lie after the window that the undershoot is read from.
.param step_scale = 1
.param plot_save = 0
.csparam plot_save = {plot_save}
.csparam step_scale = {step_scale}

.tran {1.3m / 2000 * step_scale} 1.3m
.control
if plot_save
  save v(vin) v(vout) v(xdut.vsw) v(xdut.vref) v(xdut.ready_n) v(xdut.uvlo_ok) v(xdut.ea_ok) v(xdut.ea_flag) v(xdut.xldo.ea_out) v(xdut.xldo.pg) v(xdut.xibias.rs) i(vpin_out) i(vpin_sense) @iload[current]
  alter @iload[pwl] = [ 0 1u 0.3m 1u 0.301m 200u 4.3m 200u 4.301m 1u ]
  let plot_step = 8.3m / 2000 * step_scale
  tran $&plot_step 8.3m
else
  save v(vout) v(xdut.vsw) v(xdut.xibias.rs) i(vpin_out) i(vpin_sense)
  run
end

* void the run unless it starts in the handed-off state
let delivered = i(vpin_out)
let drawn = i(vpin_sense) + 1u
meas tran chk_vout avg v(vout) from=0.2m to=0.3m
meas tran chk_vsw avg v(xdut.vsw) from=0.2m to=0.3m
meas tran chk_rs avg v(xdut.xibias.rs) from=0.2m to=0.3m
meas tran chk_delivered avg delivered from=0.2m to=0.3m
meas tran chk_drawn avg drawn from=0.2m to=0.3m
let state_ok = abs(chk_vsw - chk_vout) lt 0.01 and chk_rs gt 5m and abs(chk_delivered - chk_drawn) lt 0.1 * abs(chk_drawn)
echo "state_ok = $&state_ok"
if state_ok
  meas tran vmin min v(vout) from=0.3m to=1.3m
  let undershoot_mv = (chk_vout - vmin) * 1000
  echo "undershoot_mv = $&undershoot_mv"
end

* write the waveforms of the datasheet plot into the run folder
if plot_save
  set wr_singlescale
  set wr_vecnames
  wrdata plot_load_step.dat v(vout) @iload[current] i(vpin_out)
end
.endc
.end
