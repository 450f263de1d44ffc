Behavioural model
=================

``model/orasis.va`` is a Verilog-A model of the whole regulator with the ports VIN, VOUT, VSENSE and VSS. It compiles with OpenVAF and runs in ngspice as an OSDI device. It uses only continuous-time constructs: every state (bias, reference, EA output, UVLO and hand-off) is an internal node with a first-order equation, and every switch is a tanh step or a softplus a few millivolts wide. You can use it in place of the transistors for system simulations that are too long for them, such as a supercapacitor charging over seconds.

Equations
---------

The bias starts as a tanh step of VIN around ``vbias_on`` and lags with ``tau_bias``. The reference settles with ``tau_ref`` towards

   vref = vref0 + vref_tc (T - t_ref) + vref_supply (vsw - vsupply0)

once its supply vsw has headroom above ``vref_head`` and the bias is up. The regulation target is

   target = (vref + vos) / ratio + line (VIN - vin0)

The error amplifier's output, as the follower images it on VOUT, starts at ``vfloor`` (the VOUT that the follower holds with the EA output at its rail) and settles towards the target with the time constant ``tau_ea``. It only rises while VOUT follows it within twice ``vcharge``, as the transistors hold the EA output while the follower is cut off. In steady state the image equals the target, and the error is taken against it.

The error amplifier has a proportional path (``gm`` per volt of error, as a share of ``ilimit``) and an integrator that slews at ``slew_rate``. Their sum, clipped to 0 to 1, sets the pass current as a share of ``ilimit``, and while it is clipped the integrator is pulled back at ``windback``, so that it does not wind up. ``rout`` lowers the target by the load current. While the error is larger than ``vcharge`` the pass device is fully on and charges the output with

   icharge = gcharge (VIN - von)

a straight line in its gate drive that lags VIN with ``tau_gate``. The EA's share is limited by the same current. At low headroom each pass current falls as ``tanh((VIN - VOUT) / (rdrop I))``. ``rtie`` and ``rdivider`` are the internal tie from VOUT to VSENSE and the divider.

The UVLO state rises above ``uvlo_rise`` and falls below ``uvlo_fall``. Its threshold moves with the state itself, which gives the hysteresis without a switch. The hand-off state follows the UVLO state times a smooth flag that VOUT is above ``flag_share`` of its target, and vsw moves between VIN and VOUT with it. The quiescent current is

   Iq = ((iq_vin + iq_guard) exp(iq_vin_tc (T - t_ref)) + iq_line (VIN - vin0)) + iq_ref exp(iq_ref_tc (T - t_ref))

The first part (the bias, the regulator, and in ``iq_guard`` the UVLO and the OVP) is drawn from VIN, and the reference's part from vsw (VIN before the hand-off, VOUT after it). The OVP shunt is a smooth switch of ``ishunt``, a tanh step ``vshunt`` wide around ``vref / tap``, once the reference has settled.

Fitted parameters
-----------------

The bench ``model_fit`` (``benches/model_fit.tcl``, a command bench of the sign-off configuration, run by CI at tt, slow and fast) simulates block benches at each corner through the same netlists as the sign-off, with the extracted reference and multiplexer, and takes the parameters from their figures. The arithmetic is in ``benches/fit.tcl``, and ``tests/run.tcl`` holds it to known answers (``tests/cases/fit_cases.tcl``). Any simulation that fails, stops or prints no figure stops the fit with a non-zero exit.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Block bench
   * - vref0, vref_supply, vref_tc, iq_ref, iq_ref_tc
     - bias and reference, vsw at vreg and 0.1 V above, the corner's temperature and 10 C either side, the current also at 0 and 70 C
   * - vref_head
     - bias and reference, vsw falling over 10 ms: the supply at which vref is half its value
   * - ratio, vos, line, rout, rdrop, rdivider, iq_vin, iq_line, iq_vin_tc
     - regulator on a reference source at vref0: VIN 1.6, 2.5 and 3.3 V at 10 uA, 200 uA at 2.5 V, 1 mA at 1.6 V, the input current also at 0 and 70 C
   * - vbias_on, tau_ref
     - bias and reference on a 1 ms VIN ramp, then a step of vsw (the reference's rise from half to nine tenths is ln 5 time constants)
   * - tau_bias
     - bias on a VIN step with a 1 us edge: the time to settle within 10% for good, through its start-up kick (ln 10 time constants)
   * - gcharge, von
     - regulator with VOUT held at 0.3 V at VIN 1.6 and 1.9 V: the line through the two pass currents
   * - tau_gate
     - the same regulator on a 1 ms VIN ramp to the corner's VIN into 1 uF: how much later than at DC its pass current reaches 1 mA
   * - vfloor, tau_ea
     - regulator with ea_ok low and VIN up, its reference source held at zero and then stepped to vref0: VOUT before the step, and its approach from a quarter of the swing left to a twentieth (ln 5 time constants)
   * - gm, slew_rate
     - regulator, load step from 10 to 200 uA in 1 us: 190 uA over the undershoot, and 190 uA over ``ilimit`` and the time to the lowest VOUT
   * - uvlo_rise, uvlo_fall
     - bias, reference and UVLO on a VIN ramp up and down around the thresholds
   * - flag_share
     - regulator at VIN 2.5 V with VOUT forced from 0.85 to 1.02 of its regulated value and ea_ok low: the VOUT at which the flag rises, over the regulated VOUT
   * - iq_guard
     - UVLO and OVP on their bias at VIN 2.5 V with the UVLO output high, against a second bias cell alone
   * - ishunt, tap
     - the same UVLO and OVP with VIN swept from 3.3 to 3.8 V: the shunt's current at 3.6 V, and the tap that puts the model's 1 mA, on its edge, at the VIN where the transistors' shunt passes 1 mA

``ilimit`` is the EA's full scale, fixed at 400 uA (twice the largest load). Four values are part of the model's form and are not fitted: ``vcharge`` (50 mV, above the load-step undershoot of every corner, so that the fully-on path stays out of the fitted load step), ``windback`` (the integrator's pull-back, which has no counterpart in the transistors), and the edge widths ``vwidth`` (10 mV) and ``vshunt`` (1 mV). The transistors' shunt switches from 10 uA to its full current within about 0.1 mV with VIN held by a source, and an edge that narrow would stop the solver. The fitted values (``make model_fit`` run of 2026-12-26 on the cells of this release, extracted core) are:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
   * - vref0 (V)
     - 0.59915
     - 0.60253
     - 0.59800
   * - vref_tc (uV/K)
     - -12.3
     - 10.3
     - 49.1
   * - vref_head (V)
     - 0.538
     - 0.643
     - 0.374
   * - ratio
     - 0.499993
     - 0.499998
     - 0.499986
   * - vos (mV)
     - 1.100
     - 0.892
     - 1.208
   * - line (mV/V)
     - 1.55
     - 1.35
     - 1.67
   * - rout (Ohm)
     - 5.05
     - 4.37
     - 4.16
   * - rdrop (Ohm)
     - 403
     - 784
     - 406
   * - iq_vin (nA)
     - 188
     - 130
     - 309
   * - iq_ref (nA)
     - 124
     - 86
     - 206
   * - vbias_on (V)
     - 0.679
     - 0.742
     - 0.583
   * - tau_ref (us)
     - 41.8
     - 53.0
     - 33.1
   * - tau_bias (us)
     - 2.27
     - 2.94
     - 1.72
   * - gcharge (mA/V)
     - 4.32
     - 3.98
     - 4.51
   * - von (V)
     - 1.147
     - 1.185
     - 1.103
   * - tau_gate (us)
     - 70.3
     - 107
     - 4.84
   * - vfloor (V)
     - 0.819
     - 0.700
     - 0.803
   * - tau_ea (us)
     - 362
     - 328
     - 243
   * - gm (mS)
     - 9.93
     - 8.20
     - 12.4
   * - slew_rate (1/s)
     - 1893
     - 1635
     - 2590
   * - uvlo_rise (V)
     - 1.464
     - 1.477
     - 1.457
   * - uvlo_fall (V)
     - 1.335
     - 1.339
     - 1.337
   * - flag_share
     - 0.9789
     - 0.9806
     - 0.9773
   * - iq_guard (nA)
     - 51.3
     - 36.6
     - 81.9
   * - ishunt (mA)
     - 25.0
     - 21.9
     - 26.8
   * - tap
     - 0.17325
     - 0.17308
     - 0.17345
   * - vref_supply (uV/V)
     - 60
     - 130
     - -10
   * - iq_ref_tc (1/K)
     - 0.00467
     - 0.00470
     - 0.00470
   * - iq_vin_tc (1/K)
     - 0.00489
     - 0.00503
     - 0.00488
   * - iq_line (nA/V)
     - 18.0
     - 14.2
     - 25.9
   * - rdivider (MOhm)
     - 5.31
     - 7.56
     - 3.29
   * - t_ref (C), the corner's temperature
     - 27
     - 0
     - 70
   * - vsupply0 (V), the corner's vreg
     - 1.2
     - 1.14
     - 1.26
   * - vin0 (V)
     - 2.5
     - 2.5
     - 2.5

The fitted card of each corner is ``orasis_model.spice`` in that corner's run folder, and it is the model's parameter set: the table gives every value that the card sets except the fixed ``ilimit`` and ``vshunt`` (the values are those of the cards that ``make model_fit`` wrote on 2026-12-26 for the cells with the 23 pF integrator and the saturation detector's weak reset). The model file's defaults of t_ref (27 C), vsupply0 (1.2 V) and vin0 (2.5 V) are those of tt only; with another corner's values they shift the reference by vref_tc (T - t_ref) and vref_supply (vsw - vsupply0), so take the whole card of a corner. A fault that draws the divider's lowest resistor at the wrong length moves ``ratio``, and through it the model's VOUT.

Agreement
---------

``model_fit`` then runs the transistors and the model through the same cold start and VIN sweep from 1.6 to 3.3 V at 10 uA, reads VOUT at 18 points, and prints the largest difference as ``vout_err_mv``. The row model_agreement holds it to 10 mV. The bench also prints the model's own figures: ``model_vout_v`` at the corner's VIN, which the row model_vout holds within 1.14 to 1.26 V, ``model_line_mv``, ``model_uvlo_rise_v`` and ``model_ovp_trip_v``. From the cold start of the same runs it prints the time from the start of the 1 ms ramp to VOUT within 2% for good, for the model (``model_startup_ms``) and the transistors (``transistors_startup_ms``). No row judges these two.

.. list-table::
   :header-rows: 1

   * - Figure (``make model_fit``, 2026-12-26, extracted core)
     - tt
     - slow
     - fast
   * - vout_err_mv, model against transistors
     - 1.33
     - 1.33
     - 1.24
   * - model_vout_v
     - 1.2005
     - 1.2057
     - 1.1998
   * - model_line_mv
     - 2.62
     - 2.32
     - 2.83
   * - model_uvlo_rise_v
     - 1.464
     - 1.477
     - 1.457
   * - model_ovp_trip_v (the middle of the shunt's edge)
     - 3.458
     - 3.481
     - 3.448
   * - model_startup_ms
     - 1.79
     - 2.22
     - 1.31
   * - transistors_startup_ms
     - 1.87
     - 2.56
     - 1.41

With the planted fault ldo_divider_long (the divider's resistor RD4 drawn at 120.82 um) the block bench carries the new ratio into the model, whose VOUT falls to 1.1019 V at tt and 1.1065 V at slow, so model_vout is missed there (``signoff sim signoff/orasis.toml model_fit --corner slow,tt`` on the faulty copy, 2026-12-26); the model still followed the faulty transistors within 1.25 to 1.36 mV. With ldo_divider_short it rises to 1.3476 and 1.3534 V (same run on that copy). The sign-off's fault check, which runs the row model_vout on each faulty copy at tt, slow and fast, caught both (``.ci/run`` on a fresh clone of commit 39a3f8c, 2026-12-26); in its run on a fresh clone of commit 8877a72 (2026-12-26) the model VOUT at fast reads 1.1021 V (long) and 1.3467 V (short), with the tt and slow figures above.

The model passes 1 mA at 3.448 V (tt and fast) and 3.464 V (slow), where the transistors' shunt does with VIN held by a source, and 22 to 27 mA once tripped. The sign-off's clamp bench forces 1 mA into the 1 uF instead, and the transistor clamp relaxes and overshoots to 3.51 to 3.58 V. The model's shunt is static and does not relax, so it gives the clamp's level but not its ripple or overshoot.

On the 1 ms ramp the model regulates sooner than the transistors: by 4% at tt (1.79 against 1.87 ms), 7% at fast (1.31 against 1.41 ms) and 13% at slow (2.22 against 2.56 ms). The fully-on pass current is fitted at DC and delayed by one lag, and the transistors at slow start to charge the output only as VIN reaches 1.58 V, later than the block bench on a reference source shows. On ramps of 100 ms and longer the difference no longer matters. Of the load step, one step cannot separate the EA's proportional path from its slew, and the fitted slew is the faster bound.

The model's quiescent current follows the transistors: 0.982 uA at fast, 3.3 V and 70 C (``make quiescent``, 2026-12-26) against 0.990 uA (``signoff sim signoff/orasis.toml iq --corner tt,fast``, 2026-12-26, extracted core), and 0.592 to 0.609 uA at tt, 3.3 V and 20 to 30 C against 0.611 uA at 27 C. The control logic's leakage is left out.
