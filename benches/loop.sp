ORASIS loop gain by Tian's method between VOUT and VSENSE
.include cells/orasis.spice
.param vin_dc = {vdd}

* The loop is broken between the VOUT pin (driver side) and the capacitor node,
* which carries VSENSE and the load. The internal 75 kOhm tie bypasses the break.
vsrc vin 0 {vin_dc}
xdut vin vout_pin vsense 0 orasis
vprobe vsense vout_pin dc 0 ac 1
iprobe 0 vsense dc 0 ac 0
cout vsense cesr 1u
resr cesr 0 {esr}
iload vsense 0 {iload}

* steer the operating point onto the handed-off branch and hold its logic
.nodeset v(vsense)=1.2 v(vout_pin)=1.2
.include benches/analog_nodeset.inc
.include benches/logic_hold.inc

.control
op

* void the run unless the operating point is handed off
let state_ok = abs(v(xdut.vsw) - v(vsense)) lt 0.01 and v(xdut.xibias.rs) gt 5m and v(vsense) gt 1.1 and abs(i(vhold_high)) + abs(i(vhold_low)) lt 1u
echo "state_ok = $&state_ok"
if state_ok

* voltage injection, then current injection
  ac dec 20 0.01 10meg
  let tv = -v(vout_pin) / v(vsense)
  let tie = abs((1 / 75k) / i(vprobe))
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 20 0.01 10meg
  let ti = i(vprobe) / (1 - i(vprobe))
  let loopgain = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
  let gain_db = db(loopgain)
  let phase_deg = cph(loopgain) * 180 / pi
  meas ac f_cross when gain_db=0 fall=1
  meas ac phase_cross find phase_deg at=f_cross

* Take the margin as the angle between the unity-gain crossing and -1, which holds whatever the
* phase at DC. At 1 uA the broken loop starts at 180 degrees (one open-loop pole in the right half
* plane, one encirclement), while the closed loop settles without ringing.
  let phase_wrapped = phase_cross - 360 * floor((phase_cross + 180) / 360)
  let pm_deg = 180 - abs(phase_wrapped)
  let dc_phase_deg = phase_deg[0]
  let tie_share = ac1.tie
  meas ac tie_cross find tie_share at=f_cross
  let tie_pct = tie_cross * 100
  echo "pm_deg = $&pm_deg"
  echo "crossover_hz = $&f_cross"
  echo "dc_phase_deg = $&dc_phase_deg"
  echo "tie_share_pct = $&tie_pct"
end
.endc
.end
