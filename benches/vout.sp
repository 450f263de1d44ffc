ORASIS output voltage over supply and load
.include cells/orasis.spice
.param vin_dc = {vdd}
.param esr = 0.1

vsrc vin 0 {vin_dc}
.include benches/handed_off.inc

* steer the operating point onto the handed-off branch and hold its logic
.include benches/analog_nodeset.inc
.include benches/logic_hold.inc
iload vout 0 0

.control
save v(vout) v(xdut.vsw) v(xdut.xibias.rs) i(vhold_high) i(vhold_low)
let start = @vsrc[dc]
set low = 1e3
set high = -1e3
set vsw_error = 0
set rs_low = 1e3
set hold_current = 0

* sweep from the steered point down to 1.6 V and up to 3.3 V, with no load and with 200 uA
foreach load 0 200u
  alter iload dc=$load
  foreach stop 1.6 3.3
    let step = 0.05
    if $stop lt start
      let step = -0.05
    end
    dc vsrc $&start $stop $&step
    let value = vecmin(v(vout))
    if value lt $low
      set low = $&value
    end
    let value = vecmax(v(vout))
    if value gt $high
      set high = $&value
    end
    let value = vecmax(abs(v(xdut.vsw) - v(vout)))
    if value gt $vsw_error
      set vsw_error = $&value
    end
    let value = vecmin(v(xdut.xibias.rs))
    if value lt $rs_low
      set rs_low = $&value
    end
    let value = vecmax(abs(i(vhold_high)) + abs(i(vhold_low)))
    if value gt $hold_current
      set hold_current = $&value
    end
  end
end

* void the sweeps unless every point stayed handed off
let state_ok = $vsw_error lt 0.01 and $rs_low gt 5m and $hold_current lt 1u
echo "state_ok = $&state_ok"
if state_ok
  echo "vout_min_v = $low"
  echo "vout_max_v = $high"
end
.endc
.end
