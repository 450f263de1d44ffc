ORASIS recovery from a short on VOUT
.include cells/orasis.spice
.param vin_dc = {vdd}
.param esr = 0.1

vsrc src 0 {vin_dc}
rsrc src vin 10
.include benches/handed_off.inc
iload vout 0 10u

* 1 Ohm short from 0.3 ms to 0.8 ms
vshort gate 0 pwl(0 0 0.3m 0 0.301m 1 0.8m 1 0.801m 0)
sshort vout 0 gate 0 short_switch
.model short_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.tran 10u 4.8m
.control
save v(vout) v(xdut.vsw) v(xdut.ready_n)
run
meas tran chk_vout avg v(vout) from=0.2m to=0.3m
meas tran chk_vsw avg v(xdut.vsw) from=0.2m to=0.3m
let state_ok = abs(chk_vsw - chk_vout) lt 0.01
echo "state_ok = $&state_ok"
if state_ok

* time from the release until VOUT stays within 2% of its level before the short
  let deviation = abs(v(vout) - chk_vout) / chk_vout
  meas tran settle when deviation=0.02 cross=last
  let recover_ms = (settle - 0.801m) * 1000
  echo "recover_ms = $&recover_ms"
  meas tran vout_end_v find v(vout) at=4.8m
end
.endc
.end
