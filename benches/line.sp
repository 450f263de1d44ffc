ORASIS line regulation at 10 uA
.include cells/orasis.spice
.param vin_dc = {vdd}
.param esr = 0.1

vsrc vin 0 {vin_dc}
.include benches/handed_off.inc
iload vout 0 10u

.control
save v(vout) v(xdut.vsw) v(xdut.xibias.rs)
dc vsrc 1.6 3.3 0.05

* void the sweep unless every point stayed handed off
let state_ok = vecmax(abs(v(xdut.vsw) - v(vout))) lt 0.01 and vecmin(v(xdut.xibias.rs)) gt 5m
echo "state_ok = $&state_ok"
if state_ok
  let line_mv = (vecmax(v(vout)) - vecmin(v(vout))) * 1000
  echo "line_mv = $&line_mv"
end
.endc
.end
