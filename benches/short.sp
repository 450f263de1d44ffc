ORASIS recovery from a short on VOUT
.include cells/orasis.spice
.param vin_dc = {vdd}
.param esr = 0.1

vsrc src 0 {vin_dc}
rsrc src vin 10
.include benches/handed_off.inc

* start from the handed-off state: logic held for the operating point, analog nets steered
.include benches/analog_nodeset.inc
.include benches/logic_ic.inc
iload vout 0 10u

* 1 Ohm short from 0.3 ms to 0.8 ms
vshort gate 0 pwl(0 0 0.3m 0 0.301m 1 0.8m 1 0.801m 0)
bshort vout 0 i=v(vout) * v(gate)

* robustness reruns halve the step limit and save every node of the cold-start plot
.param step_scale = 1
.param plot_save = 0
.csparam plot_save = {plot_save}

.tran {4.8m / 2000 * step_scale} 4.8m
.control
if plot_save
  save v(vin) v(vout) v(xdut.vsw) v(xdut.vref) v(xdut.ready_n) v(xdut.uvlo_ok) v(xdut.ea_ok) v(xdut.ea_flag) v(xdut.xldo.ea_out) v(xdut.xldo.pg) v(xdut.xibias.rs)
else
  save v(vout) v(xdut.vsw) v(xdut.ready_n)
end
run
meas tran chk_vout avg v(vout) from=0.2m to=0.3m
meas tran chk_vsw avg v(xdut.vsw) from=0.2m to=0.3m
let state_ok = abs(chk_vsw - chk_vout) lt 0.01
echo "state_ok = $&state_ok"
if state_ok

* time from the release until VOUT stays within 2% of its level before the short;
* a VOUT still outside the band at the end counts as the whole 4 ms window
  let deviation = abs(v(vout) - chk_vout) / chk_vout
  meas tran vout_end_v find v(vout) at=4.8m
  let recover_ms = 4
  if abs(vout_end_v - chk_vout) lt 0.02 * chk_vout
    meas tran settle when deviation=0.02 cross=last
    let recover_ms = (settle - 0.801m) * 1000
  end
  echo "recover_ms = $&recover_ms"
end
.endc
.end
