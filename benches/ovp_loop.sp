ORASIS over-voltage clamp loop gain by Tian's method at the shunt gate
.include cells/orasis.spice
.include build/ovp_tian.spice
.include build/orasis_ovp_loop.spice
.param vin_dc = {3.45 + 0}
.param esr = 0.1


* 1 mA forced into the supercapacitor node, which only the clamp can hold
iforce 0 vin dc 1m
cin vin 0 1u
vshunt vin vin_dut 0
xdut vin_dut vout_pin vsense_pin 0 gate_drive shunt_gate tap_uvlo tap_ovp orasis_ovp_loop

* regulator output network as in the handed-off benches
vpin_out vout_pin vout 0
vpin_sense vout vsense_pin 0
cout vout cesr 1u
resr cesr 0 {esr}
rload vout 0 120k

* Every path from VIN back to the shunt runs through the shunt gate, so the margin is taken
* there. The break at the amplifier's input is kept for comparison only: it leaves the path
* from VIN through the LDO, vsw and vref to the pair closed.
vprobe shunt_gate gate_drive dc 0 ac 1
iprobe 0 shunt_gate dc 0 ac 0
vtap tap_ovp tap_uvlo dc 0 ac 0
itap 0 tap_ovp dc 0 ac 0

* steer the operating point onto the clamped, handed-off branch
* The shunt gate needs about 1 V for 1 mA at every corner.
.nodeset v(vin)={vin_dc} v(vout)=1.2 v(tap_uvlo)={0.174 * vin_dc} v(tap_ovp)={0.174 * vin_dc}
.nodeset v(gate_drive)=1.0 v(shunt_gate)=1.0
.nodeset v(xdut.xovp.tail)=1.7 v(xdut.xovp.mirror)=0.47
.include benches/analog_nodeset.inc
.include benches/logic_hold.inc

.param step_scale = 1
.csparam step_scale = {step_scale}
.control

* Gmin and source stepping fail on the clamped branch, so the operating point comes from a
* pseudo-transient long enough to charge cin to the clamp and settle the loop at every corner.
optran 1 0 0 5u 20m 0
op

* void the run unless VIN is clamped, the shunt carries the forced current and the regulator is handed off
let vin_v = v(vin)
let ishunt_ma = i(vshunt) * 1000
echo "vin_v = $&vin_v"
echo "ishunt_ma = $&ishunt_ma"
let op_ok = vin_v gt 3.3 and vin_v lt 3.6 and ishunt_ma gt 0.9 and abs(v(xdut.vsw) - v(vout)) lt 0.01
set op_state = $&op_ok
set vin_op = $&vin_v

if $op_state

* inject voltage, then current, at the shunt gate
  ac dec 20 0.01 10meg
  let tv = -v(gate_drive) / v(shunt_gate)
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 20 0.01 10meg
  let ti = i(vprobe) / (1 - i(vprobe))
  let loopgain = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
  let shunt_gain_db = db(loopgain)
  let shunt_phase_deg = cph(loopgain) * 180 / pi

* then at the amplifier's input, with the shunt gate closed again
  alter iprobe acmag=0
  alter vtap acmag=1
  ac dec 20 0.01 10meg
  let tv = -v(tap_uvlo) / v(tap_ovp)
  alter vtap acmag=0
  alter itap acmag=1
  ac dec 20 0.01 10meg
  let ti = i(vtap) / (1 - i(vtap))
  let loopgain = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
  let tap_gain_db = db(loopgain)
  let tap_phase_deg = cph(loopgain) * 180 / pi
  let shunt_gain_db = ac2.shunt_gain_db
  let shunt_phase_deg = ac2.shunt_phase_deg
  let freq = real(frequency)

* find each loop's least margin over its unity-gain crossings
* The phase is unwrapped from the lowest frequency, so a phase beyond -180 degrees gives a negative
* margin. A shunt loop gain that starts more than 90 degrees from zero phase gets a margin of -1.
* The tap loop keeps cin's integrator and the amplifier's below 0.01 Hz, so it starts near -180
* degrees and is judged at its crossing only.
  let points = length(freq)
  let shunt_judged = 1
  let tap_judged = 0
  foreach loop shunt tap
    let gain_db = {$loop}_gain_db
    let phase_deg = {$loop}_phase_deg
    let crossings = 0
    let margin_least = 360
    let f_least = 0
    let index = 1
    while index lt points
      let above = gain_db[index - 1]
      let below = gain_db[index]
      if above ge 0 and below lt 0
        let share = above / (above - below)
        let phase_at = phase_deg[index - 1] + share * (phase_deg[index] - phase_deg[index - 1])
        let margin = 180 - abs(phase_at)
        if margin lt margin_least
          let margin_least = margin
          let f_least = freq[index - 1] * (freq[index] / freq[index - 1]) ^ share
        end
        let crossings = crossings + 1
      end
      let index = index + 1
    end
    let start_phase = phase_deg[0]
    let judged = {$loop}_judged
    if judged and gain_db[0] gt 0 and abs(start_phase) ge 90
      let margin_least = -1
    end
    let {$loop}_crossings = crossings
    let {$loop}_margin = margin_least
    let {$loop}_f_cross = f_least
    let {$loop}_dc_gain_db = gain_db[0]
    let {$loop}_dc_phase_deg = start_phase
  end

* Release the holds from the steered point once the AC runs are done: every held net must stay
* at its level by itself, and VIN must stay clamped.
  set loop_plot = $curplot
  let tstep = 100u / 2000 * step_scale
  tran $&tstep 100u
  meas tran held_wrong find v(disagree) at=100u
  meas tran release_vsw find v(xdut.vsw) at=100u
  meas tran release_vout find v(vout) at=100u
  meas tran release_vin find v(vin) at=100u
  let release_ok = held_wrong lt 0.5 and abs(release_vsw - release_vout) lt 0.01 and abs(release_vin - $vin_op) lt 0.01
  echo "release_ok = $&release_ok"
  set release_state = $&release_ok
  setplot $loop_plot
end
let state_ok = $op_state
if $op_state
  let state_ok = $release_state
end
echo "state_ok = $&state_ok"
if state_ok
  echo "dc_gain_db = $&shunt_dc_gain_db"
  echo "crossings = $&shunt_crossings"
  if shunt_crossings gt 0 and shunt_dc_gain_db gt 0 and abs(shunt_dc_phase_deg) lt 90
    echo "pm_deg = $&shunt_margin"
    echo "crossover_hz = $&shunt_f_cross"
  end

* the tap break, with the vref path closed
  echo "tap_crossings = $&tap_crossings"
  echo "tap_dc_gain_db = $&tap_dc_gain_db"
  echo "tap_dc_phase_deg = $&tap_dc_phase_deg"
  if tap_crossings gt 0
    echo "tap_pm_deg = $&tap_margin"
    echo "tap_crossover_hz = $&tap_f_cross"
  end
end
.endc
.end
