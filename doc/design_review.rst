Design review
=============

This table keeps the faults found in the plan before design work, in the first complete build and in its review, one line each. Figures are from simulations in ngspice 45 with the IHP SG13G2 models: before the core was drawn, of the schematic; since then, of the schematic leaves with the reference and the supply multiplexer as their extracted layouts (parasitic capacitance). A row names the run that covers the fix; a row of the sign-off table is a run of ``signoff run signoff/orasis.toml``, and the figures quoted from it are from its run of 2026-12-23 on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 34 10 36 20

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - A plain flip-voltage follower cannot lift the pass gate above VSENSE, so above VIN of about 1.8 V the pass device never turns down and VOUT rises toward VIN.
     - serious
     - Folded follower: the follower drain goes to a bias sink and to an sg13_hv NMOS common-gate device whose drain is the pass gate, loaded from VIN.
     - rows function_typical, function, vout_high
   * - A plain subthreshold pair at 1 uA needs 100 to 160 pF and slews too slowly for the 3 ms start-up; an EA resting high lets VOUT follow VIN.
     - serious
     - The EA output rests at VSS, and the pair is degenerated with 16.6 MOhm of rhigh so 23 pF suffices. Start-up takes 1.2 to 2.8 ms without a separate slew boost, the crossing corners included.
     - rows startup, startup_3v3, phase_margin at 1 uA
   * - The VOUT switch of the multiplexer at ss, 0 C, VIN 3.3 V, VOUT 1.14 V: with its n-well on VIN the body bias leaves it nearly off.
     - serious
     - Sizing, the plan's fix, cannot work: 10 um passes 35 pA at 10 mV in simulation. The switch has its n-well on vsw, the higher of its own two rails.
     - row handoff_slow_3v3 (0.34 mV)
   * - Guard against ea_ok at slow: after a load step the guard trips and clears while ea_ok stays high, so vsw chatters between VIN and VOUT.
     - serious
     - ea_ok is the NOR of the inverted flag and the inverted uvlo_ok, so a fall of uvlo_ok clears it; the flag then needs VOUT within 2% again, because ea_ok low selects the upper divider tap.
     - row one_handoff (1 edge at slow)
   * - A hard short on VOUT takes vsw and every bias to zero, and ready_n is left to leakage.
     - serious
     - The bias-free guard alone fell in 1 to 67 ms, and VOUT came back at 1.40 to 1.49 V. The bias reference now runs from VIN, so ready_n rises within microseconds, and a saturation detector holds the EA output at VSS while the pass gate is bottomed.
     - row short_recovery (1.06 to 1.73 ms)
   * - VSENSE left open: the divider pulls VSENSE down and VOUT rises to VIN.
     - serious
     - 75 kOhm of rhigh from VOUT to VSENSE; VOUT then sits 15 to 22 mV high.
     - row open_sense (1.215 to 1.222 V)
   * - iq and load_step read after a cold start see VOUT above target with the pass device off.
     - serious
     - Both start in the handed-off state, steered and checked: vsw within 10 mV of VOUT, the bias resistor above 5 mV (about 1 nA), and the current delivered at VOUT within 10% of the current drawn.
     - rows quiescent, load_step
   * - OVP at fast: a divider of 0.170 and a single-stage comparator overshoot to about 3.61 V.
     - serious
     - Tap of 0.174 on the UVLO's divider, a large PMOS input pair and a second stage driving an sg13_hv NMOS shunt. The bench starts at the corner's VIN with the regulator handed off and forces 1 mA into the 1 uF at 0.1 ms. The mismatch run of the OVP has not been made.
     - row ovp (3.52 to 3.58 V)
   * - Vout stack-up of corners and mismatch exceeds the 40 mV target.
     - moderate
     - Four npn13G2 in parallel. The EA offset was cut from about 20 mV to about 2 mV sigma, and the reference redrawn from unit devices to 1.73 mV sigma. In 30 samples Vout spans 1.186 to 1.219 V, except one start-up wind-up (below).
     - rows vout_low (met), vout_high (open), vref_window of the reference's own configuration
   * - The CPU time of CI was not known.
     - moderate
     - Measured by the first complete run and kept in the README.
     - .ci/run
   * - With the hand-off loop closed, the DC operating point at slow does not converge from .nodeset, and ngspice's fallback returns vref at 0.23 V.
     - serious (verification)
     - Transient benches hold the logic nets with .ic while the operating point is found; DC and AC benches tie them through 10 kOhm to hold rails whose current must stay below 1 uA. At slow with 200 uA the loop bench still does not settle.
     - state checks of every steered bench; since the loop bench breaks at the pass gate, it settles at slow with 200 uA too (row phase_margin)
   * - A reference stuck at 0.16 V satisfied both the flag and the UVLO, so vsw was handed to a VOUT of 0.9 V. Seen at slow with a reference redrawn for matching.
     - serious
     - The UVLO's reference-valid qualifier (below) holds uvlo_ok low until vref passes a MOS threshold. The matched reference leaves its low state at every corner and on the slow ramp.
     - rows function, uvlo_early, slow_ramp_vout
   * - Loop gain by Tian's method between VOUT and VSENSE: the internal tie carries 24 to 55% of the injected current at crossover, not under 1%, and the broken loop starts at 180 degrees.
     - moderate
     - Superseded: the loop is now broken at the pass gate (below).
     - row phase_margin
   * - Load released from 200 uA leaves VOUT high while the EA winds the follower gate down, so the next step undershoots more.
     - moderate
     - A clamp (MA8) stops the EA output winding down while the follower is cut off; the following step undershoots 22 to 61 mV after waits of 100, 30 and 5 ms.
     - row release_step
   * - The split-tail degeneration turns tail mismatch into EA offset (about 20 mV sigma).
     - serious
     - Tail halves of 32 um by 64 um and a load mirror in strong inversion (1 um by 100 um): about 2 mV sigma in ten samples at tt.
     - rows vout_low, vout_high
   * - Review of the first build: The simulator stopped with "timestep too small" in the npn13G2 (cold start at tt with a 5 us step limit, one_handoff at slow, short_recovery at tt, 3.3 V, slow supply ramps).
     - serious (verification)
     - Causes found one option at a time (Design failures, "Whole-circuit transient stopped at the npn13G2", "Extraction dropped the npn13G2's selft=0" and "Extracted reference stopped the simulator"): the npn13G2's self-heating network fed NaN to ngspice's temperature limiter (the notice appeared in exactly the stopped runs), so the four npn13G2 carry selft=0, put back on the extracted netlist by ``make extracted``; abstol 1e-13 A, since the npn13G2's convergence test could not be met at 1e-14 A; with the extracted reference, gmin 1e-15 S and a 1 fF floor on every node. ``make robustness`` reruns coldstart, load_step and short at every corner with the step limit halved and the cold-start plot's nodes saved.
     - rows function, one_handoff, short_recovery; Robustness of the transient figures
   * - Review of the first build: The UVLO and the hand-off accepted a reference that was not up: uvlo_ok rose at VIN 1.12 V with vref at 0.20 V (slow), and pulsed at fast.
     - serious
     - MGV in the UVLO's guard, gated by vref, clears the guard only once vref passes a MOS threshold; 100 fF from VIN holds the guard high while the bias starts. The reference still leaves its low state at every corner and on the slow ramp.
     - own row uvlo_early (1.60 to 1.68 V, limit at least 1.35 V)
   * - Review of the first build: The OVP clamp relaxes: with 1 mA into 1 uF, VIN saws by 544 to 898 mV at about 1 kHz.
     - serious
     - Open after three recorded attempts (tail-boosted comparator, linear PI clamp, PI clamp with a separate catch); the relaxing cell is kept because it holds the ovp row (3.51 to 3.58 V). The clamp loop's margin has no settled operating point to be taken at, and with mismatch four of 29 slow samples exceed 3.6 V (3.625 V at worst) and one stops the simulator.
     - own rows ovp_ripple, ovp_margin, ovp_mismatch (open)
   * - Review of the first build: The loop-gain bench broke the loop where the 75 kOhm tie bypasses it, and gave no figure at slow, 200 uA.
     - moderate (verification)
     - Tian's break at the pass device's gate, the one wire both the EA loop and the follower loop pass, on a bench netlist that make derives from the schematic (build/orasis_tian.spice); the product's netlist is unchanged. The opened circuit's remaining follower loop is measured too and must be stable.
     - row phase_margin (56.9 to 77.5 deg in all twelve cases)
   * - Review of the first build: The hold check could not see a starved driver: a comparator output biased at tens of nA that disagrees with its 10 kOhm hold passes a 1 uA bound.
     - moderate (verification)
     - Holds are B-sources that open to 10 GOhm after 20 us; every DC and AC bench ends with a release transient in which each held net must stay at its level.
     - known-answer cases line_weak_driver, vout_weak_driver and loop_unstable_opened (``make test``)
   * - Review of the first build: No slow supply ramp was shown in transistors.
     - moderate
     - Bench slow_ramp: VIN from zero to the corner's VIN in 100 ms at 10 uA, read at 130 ms.
     - own rows slow_ramp_vout (1.202 to 1.206 V) and slow_ramp_handoff (0.40 to 0.74 mV)
   * - Reference spread about 15 mV sigma, set mostly by its current sinks (a follower current was the difference of a five-unit sink and a four-unit feed).
     - serious
     - Unit-device redesign: diode 1, follower 3, sink 4 units per cell, identical sink and mirror units, drawn common-centroid (layout/vref.py). 1.73 mV sigma in ten samples at each corner.
     - row vref_window of signoff/vref.toml (extracted layout), rows vout_low, vout_high
   * - Start-up wind-up at slow, 1.6 V, mismatch sample 4: the EA output winds up to 1.52 V while the pass device charges the 1 uF at its limit, the saturation detector does not trip (fold node 0.467 V, just above its trip), and VOUT overshoots to 1.595 V.
     - serious
     - Three follower trips failed (Design failures). Closed by the stronger fold sink of item 21 below.
     - row vout_high
   * - The extracted reference and multiplexer replace the schematic ones in every row.
     - moderate
     - Both are drawn by one KLayout script each, with zero DRC errors and a clean LVS in their own configurations (signoff/vref.toml, signoff/supply_mux.toml), and a planted layout fault (an opened PTAT source) caught by LVS.
     - configurations vref and supply_mux (SIGNOFF PASS), every row of signoff/orasis.toml
   * - Model fit: the first planted model fault (the divider's lowest segment drawn short) stopped the transistor sweep with "timestep too small", so the row on the model's VOUT gave no value and the fault went uncaught.
     - moderate (verification)
     - The fit's sweep takes VIN through 10 Ohm and applies the 10 uA after the hand-off, as the cold-start bench does; the fault is redrawn as the divider resistor RD4 at 120.82 um, and the model's VOUT falls to 1.103 to 1.107 V.
     - own row model_vout, fault ldo_divider_long, row model_agreement (1.14 to 1.36 mV)
   * - Model fit: the model's quiescent current read about 10% below the transistors (0.792 against 0.880 uA at fast, 3.3 V, 70 C), because the fit left out the UVLO and OVP currents; its OVP trip reads about 0.1 V below, because the relaxing clamp gives no static shunt slope.
     - minor
     - The fit now takes the UVLO and OVP current (``iq_guard``) from a block bench, and the model reads 0.874 uA there. The OVP tap is fitted so that the model passes 1 mA where the transistors' shunt does with VIN held (3.448 V at tt); the relaxing clamp's overshoot to 3.51 to 3.58 V is not modelled, and the datasheet quotes the transistor figures for the clamp.
     - ``make quiescent``, ``make model_fit``
   * - Crossing corners: the stretch row ref_drift is missed at the three corners with ff transistors (60.0 to 79.9 ppm/C, limit 50), because the PTAT cells' diodes fall below 4 kT/q of VDS at ff and 70 C.
     - minor (stretch)
     - Denser diodes: nine diode units in series and 13 follower units in each cell (12 in cell 3), with the divider tap at 55.2% of VBE. The extracted reference reads 19.8 to 23.3 ppm/C at every crossing corner and passes its own sign-off. Under the present solver practice the whole regulator's transients run through with the drawn cell, which three earlier attempts with the same cell did not.
     - ``make crossings``, row ref_drift
   * - Model fit: on a 1 ms ramp the model regulated at 1.02 ms against the transistors' 2.11 ms (tt). Its bias lag, shunt slope and the start of its pass current kept design values, and its EA lifted VOUT at the full charge current as soon as the reference was up.
     - moderate
     - The model now carries the EA output's image on VOUT, which starts at the follower's floor (``vfloor``) and settles with ``tau_ea``, and a fully-on pass current that grows with VIN above ``von`` and lags it by ``tau_gate``. The bias lag and the shunt's full current are fitted too. The model now regulates at 1.96, 2.31 and 1.48 ms against 2.11, 2.66 and 1.62 ms (tt, slow, fast), and VOUT still agrees within 1.14 to 1.36 mV.
     - figures model_startup_ms and transistors_startup_ms of the bench model_fit (no row)

Review of the complete regulator as built
-----------------------------------------

The second review read the complete regulator for faults that would stop a tape-out. Its items are numbered as in that review. Figures marked CI are from the sign-off run of the fresh-clone CI run named in the README, on the extracted core, and the others from the ``signoff sim`` runs named in Design failures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 36 20

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 21
     - Start-up wind-up: at slow the fold node stalls near 0.47 V because the pass gate's pull-ups match the fold sink, the saturation detector never trips, and VOUT rises to VIN in one sample.
     - serious
     - The fold sink MF2 has 16 units instead of 11, so the fold node falls to about 0.03 V whenever the pass gate is bottomed and the EA output is held at the follower's level. A damping amplifier from a follower replica keeps the follower loop's margin.
     - rows vout_high and startup_peak (10 samples a corner), startup_peak_cold (30 samples at slow), ``make mismatch`` (100 samples at slow on commit af43b73: peaks 1.1895 to 1.2257 V, no stop; Cold-start peak with mismatch)
   * - 22
     - A 1.6 to 3.3 V VIN edge after the hand-off fires the bias-missing detector nob, resets the EA and the flag and hands the reference back.
     - serious
     - nob's resets are qualified by ea_ok, so after the hand-off an edge no longer resets the EA or the flag. At slow the UVLO guard's capacitor from VIN still trips the guard on the rising edge and ready_n rises twice. Moving that capacitor to vsw cleared the edges but broke uvlo_early; a bias-scaled hold on the guard node cleared them in a working copy but was not taken in before its other rows were run, so it is open after two attempts.
     - rows line_edge_low, line_edge_high, line_edge_ready (open at slow, signoff/pending)
   * - 23
     - The bias start-up, the UVLO guard and nob start from the supply ramp's dV/dt, which is femtoamperes on a ramp of seconds.
     - serious
     - A zero-current detector: a string of 96 long PMOS devices (0.3u/50u, gates on VSS) lifts the start-up node while the core carries no current, and a 4x mirror of the core pulls it down once it runs (about 6 nA at 3.3 V). Longer devices let the string's inner nodes dive below VSS in the models on fast ramps from zero (Design failures, Start-up string below VSS). The 96-device string leaves the steered start unsettled at slow with mismatch (nine of ten iq samples voided, CI run of commit 5ce6032), which the 64-device string did not; this is open (Design failures, Bias string of 96 unsettles the steered start at slow). The same node feeds the UVLO bias while the core is off, so the guard reads invalid before any consumer is biased. nob keeps its dV/dt lift, so with VIN static it does not report a missing bias (it ends near 0 V in the static start); the regulator still starts, because the bias itself now starts statically, and nob was left as it is.
     - rows bias_static (VIN held at 1.6 and 3.3 V), slow_ramp_1s and slow_ramp_1s_handoff, iref_startup; bench static_start
   * - 24
     - Verdicts that follow the solver: runs stopped or went through as the 1 fF node floor moved by 1%, and fixes were dropped for stops.
     - serious (verification)
     - The stops came from the step control's floors (Design failures, Stops from the step control's floors). abstol 1e-15 A, chgtol 1e-18 C and a step limit in every transient bench (a two-thousandth of the stop time, with the KLU solver, since Design failures, Sign-off over CI's time limit) replace gmin and the node floor. The fixes dropped for stops were judged again: the denser reference and the divider-short fault now run through.
     - ``make robustness`` (Robustness of the transient figures), fault ldo_divider_short
   * - 25
     - The follower loop (EA and follower with the pass gate held) has 5 to 80 degrees of margin, and no row holds it.
     - moderate
     - The damping amplifier of item 21 turns the two integrators into one integrator and a pole.
     - row follower_margin
   * - 26
     - Benches that break the bench rules: ideal VIN sources, iref_start on the regulated rail, ideal neighbours in vref_vreg and mux_drop.
     - moderate
     - vout, line, loop, psrr and iq take VIN through 10 Ohm, iref_start ramps VIN to the corner's VIN over 10 ms, and vref_vreg and mux_drop run at both ends of their neighbours' spread (bias 6.24 and 15.8 nA; VOUT 1.14 and 1.26 V, reference current 80 and 200 nA).
     - rows iref_startup, vref_window (signoff/vref.toml), mux_drop (signoff/supply_mux.toml)
   * - 27
     - Quiescent current with mismatch reads up to 1.08 uA at fast, 70 C and 3.3 V, and the datasheet gave the nominal sample's figure.
     - moderate
     - The own row quiescent_mismatch holds ten samples a corner to 1 uA. The fold sink of item 21 adds about 100 nA at fast, so the row is open there, and the datasheet gives the maximum with mismatch.
     - row quiescent_mismatch (open at fast, signoff/pending)
   * - 28
     - The OVP trip has only about 7 mV of margin at 3.3 V at its lowest, and no row bounds the trip from below.
     - serious
     - Left for the clamp's redesign as a linear shunt regulator, with rows on its lowest trip and its current at 3.3 V. The static start shows the shunt gate reaching 0.53 V at fast, 3.3 V while the guard clears.
     - rows ovp_ripple, ovp_margin, ovp_mismatch (open, signoff/pending)

Later findings
--------------

Faults of the built design found after that review are kept in the same form, numbered on from it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 36 20

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 29
     - Loop margin at 1 uA with fast transistors at 0 C: 38.8 deg, because weak conductances set the pass gate's pole, which meets the crossover.
     - serious
     - Light-load diode MF8, capped at 5 nA by MF9: 65.2 deg.
     - row phase_margin_cold
   * - 30
     - Slow mismatch sample 1: with vsw on 1.2 V, the UVLO guard's mirror MG2 lacks headroom; uvlo_ok falls and the reference cycles between VIN and VOUT.
     - serious
     - Open (a wider MG3 held it in a trial).
     - rows vout_low, vout_high, startup_peak
   * - 31
     - Start-up with ff transistors and wcs passives: 3.30 ms against 3 ms; worst-case rhigh and MIM slow the EA's integrator.
     - moderate
     - CA1 three units, not four: 2.65 ms; crossing margins at least 55.9 deg.
     - crossing row startup
   * - 32
     - Cold start at slow, 1.6 V, 200 uA: VOUT stalls at 0.92 V; each saturation trip lets MA9 sink 4 uA, shutting the pass device.
     - serious
     - MA9 0.5 by 20 um (at most 0.24 uA): 1.2048 V.
     - row startup_full_load
