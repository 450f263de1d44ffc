Design review
=============

This table keeps the faults found in the plan before design work and in the first complete build, one line each. Figures are from schematic simulations in ngspice 45 with the IHP SG13G2 models; a row names the run that covers the fix, and a row of the sign-off table is a run of ``signoff run signoff/orasis.toml``.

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
     - The EA output rests at VSS, and the pair is degenerated with 16.6 MOhm of rhigh so 30 pF suffices. Start-up takes 1.6 to 2.7 ms without a separate slew boost.
     - rows startup, startup_3v3, phase_margin at 1 uA
   * - The VOUT switch of the multiplexer at ss, 0 C, VIN 3.3 V, VOUT 1.14 V: with its n-well on VIN the body bias leaves it nearly off.
     - serious
     - Sizing, the plan's fix, cannot work: 10 um passes 35 pA at 10 mV in simulation. The switch has its n-well on vsw, the higher of its own two rails.
     - row handoff_slow_3v3 (0.34 mV)
   * - Guard against ea_ok at slow: after a load step the guard trips and clears while ea_ok stays high, so vsw chatters between VIN and VOUT.
     - serious
     - ea_ok is the NOR of the inverted flag and the inverted uvlo_ok, so a fall of uvlo_ok clears it; the flag then needs VOUT within 2% again, because ea_ok low selects the upper divider tap.
     - row one_handoff (open: the simulator stops in the npn13G2 model)
   * - A hard short on VOUT takes vsw and every bias to zero, and ready_n is left to leakage.
     - serious
     - The bias-free guard alone fell in 1 to 67 ms, and VOUT came back at 1.40 to 1.49 V. The bias reference now runs from VIN, so ready_n rises within microseconds, and a saturation detector holds the EA output at VSS while the pass gate is bottomed.
     - row short_recovery (open at tt, 3.3 V: the simulator stops in the npn13G2 model)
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
     - Four npn13G2 in parallel. The EA offset was cut from about 20 mV to about 2 mV sigma; the reference still spreads about 15 mV sigma.
     - rows vout_low, vout_high (open)
   * - The CPU time of CI was not known.
     - moderate
     - Measured by the first complete run and kept in the README.
     - .ci/run
   * - With the hand-off loop closed, the DC operating point at slow does not converge from .nodeset, and ngspice's fallback returns vref at 0.23 V.
     - serious (verification)
     - Transient benches hold the logic nets with .ic while the operating point is found; DC and AC benches tie them through 10 kOhm to hold rails whose current must stay below 1 uA. At slow with 200 uA the loop bench still does not settle.
     - state checks of every steered bench; row phase_margin (open at slow, 200 uA)
   * - A reference stuck at 0.16 V satisfied both the flag and the UVLO, so vsw was handed to a VOUT of 0.9 V. Seen at slow with a reference redrawn for matching.
     - serious
     - Open. That reference was withdrawn and the present one starts at every corner, but the guard checks only the headroom on vsw, not vref itself.
     - row function at slow
   * - Loop gain by Tian's method between VOUT and VSENSE: the internal tie carries 24 to 55% of the injected current at crossover, not under 1%, and the broken loop starts at 180 degrees.
     - moderate
     - The margin is taken as the angle between the unity-gain crossing and -1, and the bench prints the tie's share. A small load step at 1 uA, tt, settles without ringing.
     - row phase_margin, loop bench's tie_share_pct
   * - Load released from 200 uA leaves VOUT high while the EA winds the follower gate down, so the next step undershoots more.
     - moderate
     - A clamp (MA8) stops the EA output winding down while the follower is cut off; the following step undershoots 22 to 61 mV after waits of 100, 30 and 5 ms.
     - row release_step
   * - The split-tail degeneration turns tail mismatch into EA offset (about 20 mV sigma).
     - serious
     - Tail halves of 32 um by 64 um and a load mirror in strong inversion (1 um by 100 um): about 2 mV sigma in ten samples at tt.
     - rows vout_low, vout_high
