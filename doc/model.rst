Behavioural model
=================

``model/orasis.va`` is a Verilog-A model of the whole regulator with the ports VIN, VOUT, VSENSE and VSS. It compiles with OpenVAF and runs in ngspice as an OSDI device, and it uses only continuous-time constructs: every state (bias, reference, EA output, UVLO and hand-off) is an internal node with a first-order equation, and every switch is a tanh step or a softplus of a few millivolts' width.

Equations
---------

The reference settles with ``tau_ref`` towards ``vref0 + vref_tc (T - t_ref) + vref_supply (vsw - vsupply0)`` once vsw exceeds ``vref_head`` and the bias has started. The regulation target is ``(vref + vos) / ratio + line (VIN - vin0)``. The error amplifier has a proportional path (``gm``) and an integrator that slews at ``slew_rate``; their sum, clipped to 0 to 1, sets the pass current as a share of ``ilimit``, and while it is clipped the integrator is pulled back so that it does not wind up. At low headroom the pass current falls as ``tanh((VIN - VOUT) / (rdrop ilimit))``. ``rout`` lowers the target by the load current, ``rtie`` and ``rdivider`` are the internal tie and the divider.

The UVLO state rises above ``uvlo_rise`` and falls below ``uvlo_fall``: its threshold moves with the state itself, which gives the hysteresis without a switch. The hand-off state follows the UVLO state times a smooth flag that VOUT is above ``flag_share`` of its target, and vsw moves between VIN and VOUT with it. The quiescent current is ``iq_vin`` from VIN plus ``iq_ref`` from vsw. The OVP shunt draws ``gshunt`` times the softplus of VIN above ``vref / tap`` once the reference has settled.

Fitted parameters
-----------------

The bench ``model_fit`` (``benches/model_fit.tcl``, a command bench of ``signoff/model/orasis.toml``, which CI does not run yet) takes these from block benches at each corner, on the same netlists as the sign-off (the extracted reference and multiplexer included):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block bench
   * - vref0, vref_tc, vref_supply, iq_ref
     - reference and bias cell, vsw at vreg and 0.1 V above, the corner's temperature and 10 C either side
   * - ratio, vos, line, rout, rdrop, rdivider, iq_vin
     - regulator on a reference source at vref0: VIN 1.6, 2.5 and 3.3 V at 10 uA, 200 uA at 2.5 V, 1 mA at 1.6 V
   * - uvlo_rise, uvlo_fall, tap
     - bias, reference and UVLO on a VIN ramp from 1.2 to 1.7 V and back in 10 ms

The start-up parameters (``vbias_on``, ``tau_bias``, ``tau_ref``, ``vref_head``, ``gm``, ``slew_rate``, ``ilimit``, ``flag_share``, ``gshunt``) keep their defaults and are not fitted yet.

Agreement
---------

``model_fit`` then runs the transistors and the model through the same cold start and VIN sweep from 1.6 to 3.3 V at 10 uA, reads VOUT at 18 points, and prints the largest difference as ``vout_err_mv``; the row model_agreement holds it to 10 mV. It also prints the model's own figures (``model_vout_v`` at the corner's VIN, ``model_line_mv``, ``model_uvlo_rise_v`` and ``model_ovp_trip_v``). In runs of 2026-12-23 the largest difference was 1.34 mV at tt, 1.12 mV at slow and 1.28 mV at fast. The planted fault ldo_divider_short draws the divider's lowest segment 20 um short; the block bench carries the new ratio into the model (1.35 V at tt), but the transistor sweep of the faulty circuit stopped, so the run gave no value and the row model_vout did not yet catch the fault.
