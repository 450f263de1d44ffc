ORASIS output voltage over supply and load
.include cells/orasis.spice
.param vin_dc = {vdd}
.param esr = 0.1

vsrc vin 0 {vin_dc}
.include benches/handed_off.inc
iload vout 0 0

.control
save v(vout) v(xdut.vsw) v(xdut.xibias.rs)

* sweep the supply with no load, then with 200 uA
dc vsrc 1.6 3.3 0.1
let vsw_error = vecmax(abs(v(xdut.vsw) - v(vout)))
let rs_low = vecmin(v(xdut.xibias.rs))
let low = vecmin(v(vout))
let high = vecmax(v(vout))
set first = ( $&vsw_error $&rs_low $&low $&high )
alter iload dc=200u
dc vsrc 1.6 3.3 0.1
let vsw_error = vecmax(abs(v(xdut.vsw) - v(vout)))
let rs_low = vecmin(v(xdut.xibias.rs))
let low = vecmin(v(vout))
let high = vecmax(v(vout))

* void the sweeps unless every point stayed handed off
let state_ok = vsw_error lt 0.01 and $first[1] lt 0.01 and rs_low gt 5m and $first[2] gt 5m
echo "state_ok = $&state_ok"
if state_ok
  let vout_min_v = low
  if $first[3] lt low
    let vout_min_v = $first[3]
  end
  let vout_max_v = high
  if $first[4] gt high
    let vout_max_v = $first[4]
  end
  echo "vout_min_v = $&vout_min_v"
  echo "vout_max_v = $&vout_max_v"
end
.endc
.end
