ORASIS output voltage over supply and load
.include cells/orasis.spice
.param vin_dc = {vdd}
.param esr = 0.1

* The regulator starts cold: VIN ramps from zero to the corner's VIN in 1 ms and the hand-off has
* 5.3 ms to finish (at slow some mismatch samples hand off only at 4.6 ms). A start from a steered operating point was tried first; at slow with some
* mismatch samples ngspice found no operating point and its transient fallback left the regulator
* half started, so the figure depended on the solver, not on the circuit.
* Then VIN is swept slowly through the range at no load, and back at 200 uA, so that every point is
* a quasi-static state reached from the one before; a DC sweep needed minutes a point at slow.
* supply through the supercapacitor's series resistance
vsrc src 0 pwl(0 0 1m {vin_dc} 6.3m {vin_dc} 7.3m 1.6 10.3m 3.3 13.5m 3.3 16.5m 1.6 17m 1.6)
rsrc src vin 10

xdut vin vout vout 0 orasis
cout vout cesr 1u
resr cesr 0 {esr}

* load: none, then ramped to 200 uA over 1 ms at the top of the range; the ramp and the 1.4 ms
* after it are a load transient, which the load_step row judges, so they are left out here
iload vout 0 pwl(0 0 10.6m 0 11.6m 200u)

* The datasheet plot (plot_save) runs a sweep of its own and writes it into the run folder: 10 uA
* ramped in from 5.3 to 6.3 ms, after the hand-off, then VIN down to 1.6 V by 7.3 ms, held there for
* 4 ms and swept up to 3.3 V at 0.05 V/ms. A sweep reads above the DC solution by about 2.6 mV per
* V/ms of slew at tt (1.2 mV for the 3 ms sweep above). A current source drawn from the start pulls
* VOUT below ground, and the run stopped at slow (timestep too small in an npn13G2 of the reference).
.param plot_save = 0
.csparam plot_save = {plot_save}
.csparam vin_top = {vin_dc}

* make mismatch runs the cold start alone (sweep = 0) with many samples and reads its peak
.param sweep = 1
.csparam sweep = {sweep}

.param step_scale = 1
.csparam step_scale = {step_scale}
.tran {17m / 2000 * step_scale} 17m
.control
save v(vin) v(vout) v(xdut.vsw) v(xdut.xibias.rs) v(xdut.ready_n)
if plot_save
  alter @vsrc[pwl] = [ 0 0 1m $&vin_top 6.3m $&vin_top 7.3m 1.6 11.3m 1.6 45.3m 3.3 ]
  alter @iload[pwl] = [ 0 0 5.3m 0 6.3m 10u ]
  let tstep = 45.3m / 2000 * step_scale
  tran $&tstep 45.3m
  set wr_singlescale
  set wr_vecnames
  wrdata plot_vout.dat v(vin) v(vout)
else
  if sweep
    run
  else
    let tstep = 6.3m / 2000 * step_scale
    tran $&tstep 6.3m
  end
end

* highest VOUT of the cold start, before the sweep begins
if plot_save eq 0
  meas tran startup_peak_v max v(vout) from=0 to=6.3m
end

if sweep
  let check_end = 17m + plot_save * 28.3m

* state over the sweep: handed off (vsw on VOUT, ready_n low) and the bias up
  let vsw_error = abs(v(xdut.vsw) - v(vout))
  meas tran vsw_error_max max vsw_error from=6.2m to=$&check_end
  meas tran rs_min min v(xdut.xibias.rs) from=6.2m to=$&check_end
  let ready_margin = v(xdut.ready_n) - v(vin) / 2
  meas tran ready_max max ready_margin from=6.2m to=$&check_end
  let state_ok = vsw_error_max lt 0.01 and rs_min gt 5m and ready_max lt 0
  echo "state_ok = $&state_ok"

  if state_ok and plot_save eq 0
    meas tran low_unloaded min v(vout) from=6.3m to=10.6m
    meas tran high_unloaded max v(vout) from=6.3m to=10.6m
    meas tran low_loaded min v(vout) from=13m to=17m
    meas tran high_loaded max v(vout) from=13m to=17m
    let vout_min_v = min(low_unloaded, low_loaded)
    let vout_max_v = max(high_unloaded, high_loaded)
    echo "vout_min_v = $&vout_min_v"
    echo "vout_max_v = $&vout_max_v"
  end
end
.endc
.end
