ORASIS loop gain by Tian's method at the pass gate
.include cells/orasis.spice
.include build/ldo_tian.spice
.include build/orasis_tian.spice
.param vin_dc = {vdd}
.param plot_save = 0
.csparam plot_save = {plot_save}


* Every path from VOUT back to the pass device runs through the pass gate, so the margin is taken
* there. One loop stays closed without it: the EA drives the follower's gate, and the follower's
* source current loads VSENSE. The pass-gate margin holds only if the circuit opened there is
* stable, so that loop is measured as well, at the follower's gate with the pass gate held.
* supply through the supercapacitor's series resistance
vsrc src 0 {vin_dc}
rsrc src vin 10
xdut vin vout vout 0 gate_drive pass_gate ea_drive follower_gate orasis_tian
vprobe pass_gate gate_drive dc 0 ac 1
iprobe 0 pass_gate dc 0 ac 0
cpass_hold pass_gate 0 1e-21
vfollow follower_gate ea_drive dc 0 ac 0
ifollow 0 follower_gate dc 0 ac 0
cout vout cesr 1u
resr cesr 0 {esr}
iload vout 0 {iload}

* steer the operating point onto the handed-off branch and hold its logic
* The device side of each break needs its own nodeset. Without them the slow corner at 200 uA falls
* to the unbiased state. The pass device's source-gate voltage grows by about 0.38 V from 1 to 200 uA.
.nodeset v(vout)=1.2 v(pass_gate)={vin_dc - 0.62 - 0.072 * ln(iload / 1u)} v(follower_gate)=0.43
.include benches/analog_nodeset.inc
.include benches/logic_hold.inc

* Take ngspice's Sparse solver, because KLU's DC methods leave the steered point for the unbiased
* state at slow, 1.6 V and 1 uA. Plain Newton misses the steered point at every corner and load, and
* each analysis finds it afresh by gmin stepping, so noopiter goes there at once.
.option sparse noopiter

.param step_scale = 1
.csparam step_scale = {step_scale}
.control

* inject voltage, then current, at the pass gate
ac dec 20 0.01 10meg
let tv = -v(gate_drive) / v(pass_gate)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 0.01 10meg
let ti = i(vprobe) / (1 - i(vprobe))
let loopgain = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let pass_gain_db = db(loopgain)
let pass_phase_deg = cph(loopgain) * 180 / pi

* hold the pass gate with 1 F, then inject at the follower's gate
alter iprobe acmag=0
alter cpass_hold = 1
alter vfollow acmag=1
ac dec 20 0.01 10meg
let tv = -v(ea_drive) / v(follower_gate)
alter vfollow acmag=0
alter ifollow acmag=1
ac dec 20 0.01 10meg
let ti = i(vfollow) / (1 - i(vfollow))
let loopgain = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let follower_gain_db = db(loopgain)
let follower_phase_deg = cph(loopgain) * 180 / pi
let pass_gain_db = ac2.pass_gain_db
let pass_phase_deg = ac2.pass_phase_deg
let freq = real(frequency)

* write the pass-gate loop gain of the datasheet plot into the run folder
if plot_save
  set wr_singlescale
  set wr_vecnames
  wrdata plot_loop.dat pass_gain_db pass_phase_deg
end

* find each loop's least margin over its unity-gain crossings, and its least phase above unity gain
* The phase is unwrapped from the lowest frequency, so a phase beyond -180 degrees gives a negative
* margin. A loop with gain that starts more than 90 degrees from zero phase is positive feedback or
* has an unstable open loop, and gets a margin of -1. A least phase below -180 degrees above unity
* gain means the loop is only conditionally stable.
let points = length(freq)
foreach loop pass follower
  let gain_db = {$loop}_gain_db
  let phase_deg = {$loop}_phase_deg
  let crossings = 0
  let margin_least = 360
  let f_least = 0
  let phase_floor = phase_deg[0]
  let index = 1
  while index lt points
    let above = gain_db[index - 1]
    let below = gain_db[index]
    if below ge 0 and phase_deg[index] lt phase_floor
      let phase_floor = phase_deg[index]
    end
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
  if gain_db[0] gt 0 and abs(start_phase) ge 90
    let margin_least = -1
  end
  let {$loop}_crossings = crossings
  let {$loop}_margin = margin_least
  let {$loop}_f_cross = f_least
  let {$loop}_dc_gain_db = gain_db[0]
  let {$loop}_dc_phase_deg = start_phase
  let {$loop}_phase_floor = phase_floor
end

* Release the holds from the steered point once the AC runs are done: every held net must stay at
* its level by itself. The release comes last because the holds follow the transient's time, and
* reset takes the 1 F hold off the pass gate and starts the operating point afresh.
let opened_stable = follower_margin gt 0
let pass_ok = opened_stable and pass_crossings gt 0 and pass_dc_gain_db gt 0 and abs(pass_dc_phase_deg) lt 90
set loop_plot = $curplot
reset
let tstep = 100u / 2000 * step_scale
tran $&tstep 100u

* The transient starts from the operating point of the AC runs, which must be handed off
let vsw_op = v(xdut.vsw)
let vout_op = v(vout)
let rs_op = v(xdut.xibias.rs)
let op_ok = abs(vsw_op[0] - vout_op[0]) lt 0.01 and rs_op[0] gt 5m and vout_op[0] gt 1.1
echo "op_ok = $&op_ok"
meas tran held_wrong find v(disagree) at=100u
meas tran release_vsw find v(xdut.vsw) at=100u
meas tran release_vout find v(vout) at=100u
let release_ok = held_wrong lt 0.5 and abs(release_vsw - release_vout) lt 0.01
echo "release_ok = $&release_ok"
let state_ok = op_ok and release_ok
set run_state = $&state_ok
setplot $loop_plot
let state_ok = $run_state
echo "state_ok = $&state_ok"
if state_ok

* report the follower loop
  echo "follower_dc_gain_db = $&follower_dc_gain_db"
  echo "follower_crossings = $&follower_crossings"
  if follower_crossings gt 0
    echo "follower_pm_deg = $&follower_margin"
    echo "follower_crossover_hz = $&follower_f_cross"
  end

* A follower loop whose gain stays below unity at every frequency (heavy load, where the pass
* device's output conductance holds VSENSE) cannot ring, and is given the full 180 degrees.
  if follower_crossings eq 0 and follower_dc_gain_db lt 0
    echo "follower_pm_deg = 180"
  end
  echo "opened_stable = $&opened_stable"

* report the margin only for a stable opened circuit and a loop gain that starts near zero phase
  echo "dc_gain_db = $&pass_dc_gain_db"
  echo "dc_phase_deg = $&pass_dc_phase_deg"
  echo "crossings = $&pass_crossings"
  echo "phase_floor_deg = $&pass_phase_floor"
  if pass_ok
    echo "pm_deg = $&pass_margin"
    echo "crossover_hz = $&pass_f_cross"
  end
end
.endc
.end
