Design failures
===============

Each entry is a failure met while the first complete regulator was built, with its cause and its fix. Figures are from schematic simulations in ngspice 45 with the IHP SG13G2 models.

VOUT switch with its n-well on VIN
----------------------------------

The VOUT-to-vsw switch of the multiplexer was first given its n-well on VIN. At ss, 0 C, VIN 3.3 V and VOUT 1.14 V the 2.1 V of body bias left a 10 um wide sg13_hv_pmos passing 35 pA at 10 mV, so no practical width met the 3 mV drop at the reference current. The switch now has its n-well on vsw, the higher of its own two rails, and a 4 um switch drops under 1 mV at 200 nA at the slow corner.

Bias start-up by leakage alone
------------------------------

A start-up node pulled up only by the off-state leakage of an sg13_hv_pmos rose far too slowly: the leakage of a 10 um device was 10 fA at ss, 0 C. The start-up node of ibias is now also coupled to the supply by a 100 fF MIM capacitor, so the supply ramp itself turns the start-up device on, and the leakage keeps it on after a slow ramp.

Reference sensitive to its bias current
---------------------------------------

The first reference moved by about 10 mV per nA of bias current, because the narrow device of each PTAT cell ran in moderate inversion and the stack current flowed into the divider tap. With the bias reference's corner spread (6.4 to 17 nA) it would have missed the 2% spread. Each cell was turned round, so the dense device is the diode and both devices sit in deep weak inversion, and sinks at the tap cancel the stack current. The sensitivity is now 0.19 mV per nA at tt.

Reference overshoot during a fast ramp
--------------------------------------

An intermediate reference drove vref to 2.2 V on a 1 ms ramp to 2.5 V, because its sinks started later than its sources. A start-up guard on the internal rail and a sink reference of eight fingers bound the low-voltage nodes during the ramp.

Whole-circuit transient stopped at the npn13G2
----------------------------------------------

Transients stopped with "timestep too small" on an npn13G2 of the reference, at times that moved with the save list and the step limit. Two causes were found, and each was tested by changing one option at a time on the stopped runs.

The first is the self-heating network of the npn13G2. Every stopped run printed ngspice's notice that its temperature limiter received NaN, and no completed run did (16 runs of the cold start, the short and the slow ramp). The limiter repairs only the first NaN of a process, so the next one enters the solution and the step collapses. At 8 to 100 nA each device heats by less than 0.1 mK, so the four npn13G2 now carry ``selft=0``.

The second is the convergence tolerance. With ``selft=0``, three ramps still stopped at one time point each, while the reference was nearly unbiased (vbe about 13 mV). Raising the Newton limit to 100 iterations stopped at the same point, so the npn13G2's own convergence test could not be met there at abstol 1e-14 A and vntol 1e-8 V. abstol 1e-13 A alone, or vntol 1e-7 V alone, moved the stop to other runs; abstol 1e-13 A with ngspice's default vntol of 1 uV carries all of them through with the same figures. ``make robustness`` reruns the transient benches with half the step limit and a wider save list and compares the figures (doc/robustness.rst).

Regulator came back high after a short on VOUT
----------------------------------------------

With the bias reference on vsw, a 1 Ohm short on VOUT took vsw and every bias to zero, ready_n stayed low on leakage, and after the release VOUT came back at 1.40 V (tt, 3.3 V) and 1.49 V (tt, 1.6 V), which the regulator cannot discharge. The bias reference now runs from VIN, so the logic hands vsw back to VIN within microseconds of the short. The error amplifier still wound up during the short, because the device that pulls its output down while the follower is cut off (MA9) sank only about as much as the amplifier sources. MA9 was widened from 4 um to 40 um. The short now recovers in 0.44 to 2.7 ms, except at the fast corner with VIN 3.3 V, where VOUT returns at 1.31 V: there MA9's current must also pass through the follower's bias sink, which leaves it short of the amplifier's 40 nA. This case is listed as open.

Steered operating point did not converge
----------------------------------------

At the slow corner no operating point with the multiplexer and the control logic in circuit converged from .nodeset alone, with or without gmin and source stepping, and ngspice's fallback returned a state with vref at 0.23 V. Transient benches now hold the logic nets with .ic while the operating point is found and release them at the start of the transient. DC and AC benches tie the logic nets through 10 kOhm to two hold rails, whose currents the state check requires to stay below 1 uA.

Error-amplifier offset from its split tail
------------------------------------------

The degenerated pair has one tail half on each side, so a tail mismatch of a few percent became an input offset across the 16.6 MOhm degeneration, about 20 mV sigma in ten mismatch samples at tt. The tail halves are now 32 um by 64 um and the load mirror runs in strong inversion (1 um by 100 um), which brought the offset to about 2 mV sigma in the same samples.

Measurement faults in the benches
---------------------------------

Three benches first measured the wrong thing, and each is now covered by a known-answer case in tests/cases:

* The loop bench took the phase margin from 180 degrees plus the unwrapped phase, which read 419 degrees at 1 uA because the broken loop starts at 180 degrees there. The margin is now the angle between the unity-gain crossing and -1.
* The UVLO bench took the first rise of uvlo_ok, a 6 us glitch at VIN 0.57 V while the bias starts. It now takes the last rise before the top of the ramp and counts every rise.
* The short bench took the last crossing of the 2% band, which was VOUT rising through it on its way to 1.40 V. A VOUT still outside the band at the end now counts as the whole 4 ms window.

Reference redrawn for matching did not start at slow
----------------------------------------------------

A reference redrawn for matching (larger units, every follower on its own mirror finger) reached 1.45 mV sigma on its own, but in the whole regulator at the slow corner it stayed at 0.16 V. The flag and the UVLO both accepted that level, so vsw was handed to a VOUT of 0.9 V. The cell was withdrawn and the previous reference restored, so the Vout rows with mismatch stay open. The guard's blind spot, which sees only the headroom on vsw, is kept as an open finding in the design review.

Steered operating point at slow, 1.6 V
--------------------------------------

Once the self-heating was off, the operating point of the short bench at slow, 1.6 V no longer converged from its nodesets, and gmin and source stepping both failed. ngspice then started the transient from a state with VOUT at zero, which the state check voided. The nodesets come from tt, 3.3 V, and Newton needed more than its default 100 iterations from there. The DC iteration limit is now 1000 (itl1), and the run starts handed off and recovers in 1.72 ms.

Hold check blind to a starved driver
------------------------------------

The DC and AC benches accepted a held logic net as long as its hold current stayed below 1 uA, but a comparator biased at tens of nA that disagrees with its hold sends only its bias current. The holds are now B-sources whose conductance falls from 100 uS to 0.1 nS after 20 us of a transient. Each bench ends with a 100 us release from its steered point and counts the nets that have left their hold level. A known-answer stand-in with a 20 nA driver against its hold now voids the run.

Two details were found on the way. A hold conductance taken from a node voltage is zero at the first Newton iterate, which left the stand-ins' floating nets singular, so the conductance is a function of time. A DC sweep run after the release transient started from the transient's last state and read VOUT 18 mV low at its first point, so the release runs after the sweeps.

Loop broken where a second path bypasses it
-------------------------------------------

The loop bench first broke the loop between VOUT and VSENSE, where the internal 75 kOhm tie carried 24 to 55% of the injected current, and at slow with 200 uA no operating point was found. It now breaks the loop at the pass device's gate, on a netlist that make derives from the schematic. One loop remains closed there: the EA drives the follower's gate, and the follower's source current loads VSENSE. With the pass gate held it has 5.4 to 80.8 degrees of margin, so the opened circuit is stable and the margin at the pass gate is a stability margin. The bench measures that loop too, and gives no margin unless it is stable. The slow, 200 uA case needed a nodeset on the device side of the break that follows the load current.

Over-voltage clamp relaxes
--------------------------

With 1 mA forced into 1 uF, the OVP clamp sawed VIN between 2.67 and 3.54 V at about 1 kHz (ripple 650 to 1026 mV over the corners). Both amplifier stages have high-impedance outputs whose poles lie far below the loop's crossover, so the loop relaxes. A first redesign with a tail boost relaxed at 50 to 250 kHz instead, because the boost kicked the input pair's tail by 0.6 V, and the pair's gate capacitance pushed the high-impedance tap and the shared vref up by 80 to 200 mV. The UVLO's divider lags VIN by about 50 us, a pole near 3 kHz, and VIN also reaches vref through the regulator (about 1.1e-4 V/V), so a break at the comparator's input leaves a positive-feedback path through vref closed.

The clamp is kept as it was, and the rows ovp_ripple, ovp_margin and ovp_mismatch stay open. A linear PI clamp settled with 52 degrees of margin at tt, but its 10 nA input stage could not slew the shunt gate in time, and VIN overshot the 1 mA edge to 4.18 to 5.02 V. A separate catch comparator beside it held the edge below 3.6 V at tt, but the two loops oscillated together (152 to 427 mV).

Reference spread set by its sinks
---------------------------------

The reference spread about 15 mV sigma, and a group-by-group mismatch split put 10.4 mV of it in the current sinks. Each follower current was the difference between a sink of five units and a diode feed of four, so a 1% sink error became a 5% follower error. The currents are now diode 1, follower 3, sink 4 for each cell, built from identical 4u/10u sink and 1u/40u mirror units. Ten samples give 1.73 mV sigma at each corner.

Starved reference rail
----------------------

When MPT supplied less than the followers drew, rail, mid1, mid2 and vref settled in a stable low state at 0.03 to 0.23 V, with followers and sinks in triode. MPT is sized for the followers' current plus about 5 nA of margin.

UVLO accepted a reference that was not up
-----------------------------------------

The guard node sat mid-rail before the bias started, and with vref low the comparator's trip point fell too, so uvlo_ok pulsed high at VIN 0.52 to 0.72 V. MGV, gated by vref and in series with the guard's pull-down, lets the guard clear only once vref passes its threshold, and 100 fF from VIN holds the guard node high while the bias starts. uvlo_early is now 1.60 to 1.68 V.

Extraction dropped the npn13G2's selft=0
----------------------------------------

Magic's netlist keeps no instance parameter beyond the device size, so the extracted reference ran with self-heating on and the NaN stops came back in the whole sign-off run. ``make extracted`` puts ``selft=0`` back on the four npn13G2, and the sign-off simulates that netlist through ``extracted =``.

Vout sweep crawled at slow
--------------------------

With the matched reference, every point of the Vout DC sweep at slow failed Newton, gmin and source stepping and fell back to a transient operating point, minutes a point, so the whole sign-off run took 40 minutes. The bench now sweeps VIN slowly in a transient that starts handed off, and leaves out the load ramp and the 1.4 ms after it, which the load_step row judges. Its mismatch runs on the extracted core have not been made yet.

Extracted reference stopped the simulator
-----------------------------------------

With the extracted reference and ``selft=0`` put back, the sign-off run inside CI stopped with "timestep too small" in an npn13G2 at slow (the cold start at 2.77 ms, as ea_flag rose) and in the slow ramp at tt; the overload at slow stopped at 7.695 ms, where ready_n was just beginning to rise. The same decks with the schematic reference, or with the extracted reference's wire capacitances left out, ran through the short at tt, 3.3 V, so the drawn reference's small nodes take part; the overload stopped with the schematic reference too, later. Option sweeps on the stopped decks (sign-off decks rerun one at a time on 2026-12-23) found no single change that cleared every case: abstol 1e-12 A cleared the cold start but stopped eight more runs, trap integration or a 0.1 fF floor on every node cleared some and not others, and each change moved the stop rather than removing it. Two changes together cleared every stopped case: gmin 1e-15 S, the value ngspice's own VBIC Gummel example uses, and a 1 fF floor from every netlist node to ground (``cshunt``), which is of the order of the smallest drawn wire. Where both ran through, the figures agree to within 0.2% (short recovery at tt, 3.3 V: 1.3236 ms at abstol 1e-12 without them, 1.3220 ms with them).

Stops from the step control's floors
------------------------------------

The options above carried the sign-off's own decks through, but decks that differed a little still stopped: a cold start at slow with 30 samples of another seed stopped in 4 of 30, and a 1 s supply ramp stopped at tt, slow and fast. Each stop came at a regenerative flip (the UVLO comparator in the 100 ms ramp at tt, the saturation detector's node in the 1 s ramp at tt), while the step stayed at its largest value. ngspice bounds a capacitor's truncation error by the larger of abstol plus reltol times its current and reltol times the larger of its charge and chgtol, divided by the step. With abstol 1e-13 A and the default chgtol of 1e-14 C both floors lie far above the fA currents and aC charges of the fF nodes in this nA circuit, so the step control never saw the flip coming, the Newton iterate went to NaN and the OSDI devices could not recover from it. With abstol 1e-15 A and the step limit below, the 1 s ramp at tt still stopped at 0.408 s, because the charge floor (1e-18 C over a 100 us step, 1e-14 A) still hid the node. abstol 1e-15 A with chgtol 1e-18 C and a step limit of a ten-thousandth of the stop time in every transient bench carried every stopped case through, and gmin, the node floor and the per-bench step limits were dropped (1 s ramps ``signoff sim signoff/orasis.toml slow_ramp --at ramp=1`` at the three corners, 30 samples of seed 2 at slow, 2026-12-24). ``make robustness`` reruns the transient benches with the step limit halved and with abstol a decade either way. The step limit later became a two-thousandth of the stop time, with the KLU solver (Sign-off over CI's time limit).

Vout bench started from a solver's guess
----------------------------------------

At slow, mismatch samples 2 and 6 of the Vout sweep found no operating point from the steered start (Newton, gmin and source stepping all failed), and ngspice's transient fallback left the regulator half started, with the reference at 0.19 V and ready_n high; the state check voided both. The bench now starts cold, ramps VIN to the corner's value in 1 ms, and sweeps only after 6.3 ms, by which every sample has handed off (the latest at 4.6 ms, slow sample 1).

Start-up wind-up at slow, 1.6 V (open)
--------------------------------------

With the cold start in the Vout bench, slow mismatch sample 4 overshot to 1.596 V. While the pass device charged the 1 uF at its current limit, the EA output wound up to 1.52 V. The pass gate sat at its floor of 0.52 V with the fold node at 0.467 V, just above the level at which the saturation detector (MD2) trips, so the detector did not hold the EA output at VSS. After the hand-off at 4.56 ms the EA output took 3 ms to slew back to the follower's turn-on level, and VOUT rose to VIN minus the pass device's drop. Only a load brings it back down. At slow, strong pass gate pull-ups (MF4, MF7) against a weak MF2 keep the fold node near 0.47 V, and raising MD2's trip risks false trips at 200 uA and 1.6 V.

In the first attempt the detector also watched the follower's current. MD4, a replica of four MF1s on ea_out and VSENSE, is sunk by the one-unit MD5 from nbias, so its drain fon falls once MF1 passes less than a quarter unit (2.5 nA). MD6, gated by fon, is placed in series with MD2 as the pull-down of sat_c. Because sat is held low only while both devices conduct, either one turning off raises sat, so the series connection trips on a low fold node or on a cut-off follower. Devices in parallel would trip only when both conditions hold, which is the case that failed here. In sample 4 the EA output then stayed below 0.47 V up to the hand-off at 4.83 ms, and VOUT peaked at 1.238 V.

The table gives vout_max_v for the slow corner with ten mismatch samples, before (run a0) and after (run ``a1``) the change. Both runs use the ldo schematic with the extracted reference and supply multiplexer, as configured.

.. list-table::
   :header-rows: 1

   * - Sample
     - Before (V)
     - After (V)
   * - 1
     - 1.2097
     - 1.2321
   * - 2
     - 1.2090
     - 1.2090
   * - 3
     - 1.2149
     - 1.2149
   * - 4
     - 1.5955
     - 1.2379
   * - 5
     - 1.2158
     - 1.2158
   * - 6
     - 1.2127
     - 1.2127
   * - 7
     - 1.2189
     - 1.2189
   * - 8
     - 1.2156
     - 1.2156
   * - 9
     - 1.2183
     - 1.2183
   * - 10
     - 1.2018
     - 1.2018

The detector met vout_high at slow with 22 mV to spare. Samples 1 and 4 then handed off through the EA's slow integration from the follower's edge, so VOUT overshoots the target by 32 to 38 mV, and at no load only the divider discharges it. The lowest Vout at slow fell from 1.1869 to 1.1827 V (sample 1), because the 200 uA ramp starts from that higher VOUT with the pass device fully off. Ten samples give 1.1863 to 1.2123 V at tt (run ``a1_vout_tt10``) and 1.1885 to 1.2115 V at fast (run ``a1_vout_fast10``).

Other rows rerun with the change at the nominal sample:

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Figure
     - Run
   * - load_step
     - slow
     - 30.6 mV
     - ``a1_load_step``
   * - release_step
     - slow, waits 5, 30 and 100 ms
     - 61.4, 58.8 and 52.2 mV
     - ``a1_release_step``
   * - vout_low, vout_high
     - tt
     - 1.1974 V, 1.2044 V
     - ``a1_vout_tt``
   * - startup, startup_corner_vin
     - slow, 3.3 V and 1.6 V
     - 1.95 ms, 2.68 ms
     - ``a1_startup``
   * - one_handoff
     - slow
     - 1 edge
     - ``a1_overload``
   * - short_recovery
     - fast, 1.6 V and 3.3 V
     - 1.32 ms, 1.05 ms
     - ``a1_short_fast``
   * - short_recovery
     - tt, 1.6 V
     - 1.75 ms
     - ``a1_short_tt``

The short bench no longer ran through at slow or at tt, 3.3 V, so the change was not kept and vout_high stays open. At slow, gmin and source stepping both fail from the handed-off nodesets at 1.6 V and 3.3 V, and ngspice's transient fallback settles in the unstarted state (nbias 0.21 V, vref 0.19 to 0.24 V, VOUT at zero), which the state check voids (run ``a1_short``). The same bench with the previous schematic converges by dynamic gmin stepping and recovers in 1.73 and 1.18 ms (run ``a0_short``). The series node sat_d is the cause. In reruns of the slow deck that stop 20 us after the operating point (``opvar``), the netlist with MD4 and MD5 but without MD6 converges at 1.6 V and 3.3 V exactly as before, while MD6 above or below MD2 fails at 1.6 V, and nodesets on fon, sat, sat_c and sat_d do not help at 3.3 V. At tt, 3.3 V the time step collapsed in an npn13G2 of the reference at 0.845 ms, just after the short is released. The second and third attempts below give the trip a node of its own.

The runs named here are ``signoff sim`` runs of 2026-12-23 in a working copy that held each attempt's cells/ldo.sch, with the ldo as a schematic and the reference and supply multiplexer as their extracted layouts. Their folders were not kept in the project.

Follower trip on a node of its own (not kept)
---------------------------------------------

The second attempt leaves MD2 on sat_c as it was and gives the follower trip its own node. MD6 (gate fon) pulls down foff through its own cascode MD8, MD7 is a 10 nA pull-up like MD1, and MA10 resets ea_out while foff is high. MA9 and MA10 are parallel pull-downs on ea_out, so the EA output is held at VSS when fold is low or the follower is cut off. Pull-downs in parallel on sat itself would have given the AND of the two trips.

The figures below are from the ldo schematic with the extracted reference and supply multiplexer, as configured.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Figure
     - Run
   * - vout_high
     - slow, 10 samples
     - 1.2352 V (sample 4)
     - ``a2_vout_slow10``
   * - vout_low
     - slow, 10 samples
     - 1.1827 V (sample 1)
     - ``a2_vout_slow10``
   * - vout_low, vout_high
     - tt, 10 samples
     - 1.1863 V, 1.2123 V
     - ``a2_vout_tt10``
   * - vout_low, vout_high
     - fast, 10 samples
     - 1.1884 V, 1.2115 V
     - ``a2_vout_fast10``
   * - load_step
     - slow
     - 30.6 mV
     - ``a2_load_step``
   * - release_step
     - slow, waits 5, 30 and 100 ms
     - 61.4, 58.8 and 52.2 mV
     - ``a2_release_step``
   * - short_recovery
     - slow, 3.3 V
     - 1.18 ms
     - ``a2_short``
   * - short_recovery
     - tt, 1.6 V and 3.3 V
     - 1.73 ms, 1.32 ms
     - ``a2_short_tt``

The operating point of the short bench now converges at slow by dynamic gmin stepping, and tt runs through at both supplies. At slow, 1.6 V the time step collapses at 0.309 ms, 8 us into the short, as ea_flag falls (ngspice names vin in the sign-off run and xibias.st in a rerun of the same deck in ``probe_a2``). At that instant sat and foff are both high, and foff_c sits at 0.66 V with both MD8 and MD6 off, so it is held only by leakage and the 1 fF floor, much as sat_d was in the first attempt. The change was not kept, because short_recovery gives no value at slow, 1.6 V.

Follower trip without a cascode node (not kept)
-----------------------------------------------

The third attempt removes foff_c, the one node of the second attempt that floats during a short. MD6 is a thick-oxide 1u/1u device directly on foff, so MD8 is no longer needed, and fon (VSS to VSENSE) still switches it clearly. Its threshold is higher than that of the thin-oxide device, so foff also stays high while VSENSE is below about one threshold. The figures are from the ldo schematic with the extracted reference and supply multiplexer, as configured.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Figure
     - Run
   * - short_recovery
     - slow, 1.6 V and 3.3 V
     - 1.73 ms, 1.18 ms
     - ``a3_short``
   * - short_recovery
     - tt, 1.6 V and 3.3 V
     - 1.73 ms, 1.32 ms
     - ``a3_short_tt``
   * - vout_low, vout_high
     - slow, 10 samples
     - no value (sample 2 stopped)
     - ``a3_vout_slow10``
   * - load_step
     - slow
     - 30.6 mV
     - ``a3_load_step``
   * - release_step
     - slow, waits 5, 30 and 100 ms
     - no value (state check)
     - ``a3_release_step``
   * - vout_low, vout_high
     - tt, 10 samples
     - 1.1863 V, 1.2123 V
     - ``a3_vout_tt10``
   * - vout_low, vout_high
     - fast, 10 samples
     - 1.1884 V, 1.2115 V
     - ``a3_vout_fast10``

The short bench now runs through at slow and tt, but two other benches break. In the slow Vout run, sample 2 stops with a time step collapse in an npn13G2 of the reference at 1.095 ms, just after the VIN ramp. The other nine samples give 1.1824 to 1.2463 V (sample 4 highest), so vout_high keeps only 14 mV of margin there. At slow, the operating point of the release bench (1.6 V, 200 uA) fails dynamic and true gmin stepping and source stepping. The transient fallback settles with the pass device off (VOUT at -0.03 V, vsw at VIN, foff and sat high), and the state check voids all three waits. The same bench converges by dynamic gmin stepping with the second attempt. The change was not kept, and the start-up wind-up stays open after three versions of the follower trip. The product keeps the detector without the follower trip, and the best figure stays 1.596 V at slow sample 4 of the sign-off.

Reference drift read from a false DC solution
---------------------------------------------

At the crossing corner slow_hot (ss, wcs passives, vreg 1.14 V), ngspice's DC temperature sweep put vref at 10 mV at 0 C and climbed through 0.39 to 0.56 V up to 15 C, so ref_tc read 15280 ppm/C. An operating point of the same deck at 0 C gives 0.603 V, also from nodesets near zero, and a kicked 5 ms transient from it stays there. The bench now finds one operating point at each temperature (tt: 11.00 against 11.03 ppm/C from the sweep; slow_hot: 11.2 ppm/C).

Model fit took dropout where the pass device is off
---------------------------------------------------

The first fit took the pass device's dropout resistance from the regulator block at VIN 1.25 V and 100 uA. At slow the pass gate cannot go below its floor of about 0.52 V, so at 1.25 V the pass device is off, VOUT sat at -1.2 V and the fit read 24 kOhm; the model then started far too slowly. The fit now reads the resistance at VIN 1.6 V and 1 mA (400 to 850 Ohm over the corners).

Model wound up at start
-----------------------

The model's EA integrator ran to its rail while the pass current was clipped at the limit, and VOUT overshot by 33 mV after the cold start and was still 9 mV high when the Vin sweep began. The integrator is now pulled back while the share is clipped (back-calculation), and the largest difference from the transistors fell from 14 mV to 1.3 mV at tt (fit runs of 2026-12-23).

Vout plot run stopped at slow
-----------------------------

The first plot run of the Vout bench drew its 10 uA from a current source at time zero. Before the regulator starts, that source pulls VOUT below ground, and at slow the run stopped with "timestep too small" in an npn13G2 of the reference at 1.14 ms. The plot run now ramps the 10 uA in from 5.3 to 6.3 ms, after the hand-off. The same run showed that the bench's 3 ms sweep (0.57 V/ms) is not quasi-static: at tt it read 1.2 mV above the line bench's DC solution at 2.5 V and dipped by about 1 mV where VIN turned at 1.6 V. The plot run holds VIN at 1.6 V for 4 ms and sweeps at 0.05 V/ms, which lies 0.10 to 0.16 mV above the DC solution. The sign-off's sweep is unchanged, because its 10 mV margins are far wider than this error.

Model fault stopped the transistor sweep
----------------------------------------

The first planted model fault drew the divider's lowest segment 20 um short, so that the transistors aimed at 1.35 V. Their cold start in the fit drew the 10 uA from time zero on an ideal source, and the run stopped with "timestep too small" in an npn13G2, so model_vout gave no value and the fault was not caught. The fit's sweep now takes VIN through 10 Ohm and ramps the 10 uA in after the hand-off, as the sign-off's cold-start bench does. With that, the short fault runs through at tt and fast (model VOUT 1.349 and 1.351 V, a miss), but at slow the faulty transistor sweep still stops in the npn13G2 at 1.15 ms, so signoff does not count the fault as caught. It stays in the sign-off as a listed miss. A second fault, the same resistor RD4 drawn at 120.82 um, aims low (1.10 V), runs through at every corner and is caught (fit runs of 2026-12-23). With the refitted model the same slow run stops at 1.151 ms with the bench's 10 us step limit and with 1 us, and runs through with 5 us and 20 us (model VOUT 1.354 V, a miss), so the stop is a convergence event of the VBIC model and not of the fit. The bench keeps its step limit, because a limit chosen to pass one case would not hold for the next (reruns of the fit's transistor deck on a patched copy, 2026-12-24). With the solver practice of the section Stops from the step control's floors the faulty sweep at slow runs through, the model's VOUT reads 1.354 V and the fault is caught (``signoff sim signoff/orasis.toml model_fit --corner slow`` on a patched copy, 2026-12-24).

Log-domain error amplifier in the model
---------------------------------------

To follow the transistors' cold start more closely, the model's EA was rewritten twice with a gain that grows exponentially with the error, as a subthreshold pair does. Both versions settled 20 to 63 mV away from the transistors on the VIN sweep, because the exponential term fixed the integrator's balance point away from zero error. The linear EA with a separate charge current (``icharge`` while the error exceeds ``vcharge``) was kept, and it follows within 1.4 mV.

Fit's log check lost its timestep pattern
-----------------------------------------

An edit of the fit's log check dropped the pattern for "timestep too small", so a stopped simulation would have been read as far as it ran. The known-answer case of a log with that message failed and showed it, and the pattern was restored.

Flag fit swept past a faulty divider
------------------------------------

The first fit of the regulation flag swept VOUT over a fixed 1.1 to 1.25 V. With the planted fault ldo_divider_long the regulator aims at 1.10 V, so its flag was already high at the start of the sweep, the fit stopped with "out of interval", and the fault run gave no model_vout value instead of a missed one (CI run of 2026-12-23 on a fresh clone of commit b1fec17). The sweep now runs from 0.85 to 1.02 of the regulated VOUT, and the fault run at tt reads 1.103 V again, a miss.

Model start-up fit, first cuts
------------------------------

The first fit of the fully-on pass current took its two points at the corner's VIN and 0.3 V below it. The current bends upward with VIN, so at fast (3.3 V) the straight line met zero at 1.66 V, far above where the transistors start to charge the output. Both points now lie at 1.6 and 1.9 V (``von`` 1.11 to 1.19 V). In the same runs the EA's share of the pass current still flowed as soon as the bias was up, so at slow the model's VOUT left zero at VIN 0.7 V; that share is now limited by the same fully-on current. The first fit of the bias lag read the time to half the bias current on a VIN step, which the start-up kick passes during the 1 us edge, and gave a negative lag. It now reads the time to settle within 10% for good (1.7 to 2.8 us). With these, the model regulates 7% to 13% sooner than the transistors on the 1 ms ramp (``make model_fit`` runs of 2026-12-24 in a working copy, extracted core).

Smooth model shunt leaked at 3.3 V
----------------------------------

The earlier model's OVP shunt was a softplus 10 mV wide with 0.05 A/V, and at fast and 0 C, where the fitted trip sits lowest, it drew up to 72 nA at VIN 3.3 V. The quiescent record read 0.771 uA there against 0.699 uA without it. The shunt is now a tanh step 1 mV wide with its full current fitted at 3.6 V, and it draws nothing measurable at 3.3 V (``make quiescent``, 2026-12-24).

Reference drift at fast MOS (not kept)
--------------------------------------

ref_drift was missed at every crossing corner with ff transistors (Crossing corners, section Reference drift at fast MOS). The crossing configuration simulates the extracted reference, which read 60.0, 63.9 and 79.9 ppm/C at fast_cold, fast_hot_low and ff_wcs_passives. On the schematic the same deck reads 60.8, 64.7 and 81.3 ppm/C (runs ``base_fast_cold_sch``, ``base_fast_hot_low_sch`` and ``base_ffwcs_sch``), so the layout is not the cause.

The diode of each PTAT cell is a string of units with its gate on its top drain, so its VDS equals its VGS. In weak inversion a device whose VDS is below about 4 kT/q carries noticeably less than its saturated current, and the diode then needs more VGS for the same current. At ff with wcs passives the low threshold and the low bias leave the three diodes 143 to 166 mV at 0 C but only 78, 94 and 108 mV at 70 C, where 4 kT/q is 118 mV. The cells therefore add more than a PTAT voltage at the hot end, and vref rises by 0.5 mV from 0 to 35 C and by 2.9 mV from 35 to 70 C. At tt the diodes keep 121 to 152 mV at 70 C, and at ss 151 to 202 mV. The density ratio of every cell stays between 39.89 and 40.26 over temperature at each corner, so neither leakage nor the mirrors' drain voltages move the currents. An ideal 0.2 V source in series with each diode's drain brings ff_wcs_passives to 48.0 ppm/C and ss_bcs_passives to 20.9 ppm/C, which confirms the cause. A second, smaller term comes from the bias level. The bcs passives raise the bias current about 1.7 times (10.7 against 6.3 nA at 0 C), which moves the dense diodes toward moderate inversion, and at ss the cells add 71.7 mV from 0 to 70 C with bcs passives against 70.3 mV with wcs passives. The operating points, the ideal-source case and the denser variants below are reruns of the base runs' schematic decks, with the netlist edited and node voltages and device currents printed.

The diode cannot simply be made much denser, because that moves it further into moderate inversion at ss with bcs passives. With 12 diode units and 10 follower units, ff_wcs_passives improves to 31.3 ppm/C but ss_bcs_passives reaches 72.2 ppm/C. The change keeps the density ratio and raises both densities by 1.5 times, with nine diode units in series and 13 follower units in parallel (density ratio 39). The diodes at ff_wcs_passives and 70 C now have 92, 108 and 122 mV. The follower of cell 3 keeps 12 units (ratio 36) to take about 2.5 mV off the PTAT sum, and R2 is 0.88 um longer and R1 0.88 um shorter, so the tap takes 55.2% of VBE instead of 54.9%. Together these set vref back near 0.600 V at tt and balance the drift between the ff corners and the ss corners with bcs passives. The layout table carries the same counts and lengths.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Schematic
     - Extracted
     - Runs
   * - ref_drift
     - slow_hot
     - 23.2 ppm/C
     - 22.9 ppm/C
     - ``a1_cross_sch``, ``a1_cross_ext``
   * - ref_drift
     - fast_cold
     - 20.2 ppm/C
     - 19.8 ppm/C
     - ``a1_cross_sch``, ``a1_cross_ext``
   * - ref_drift
     - fast_hot_low
     - 22.8 ppm/C
     - 22.5 ppm/C
     - ``a1_cross_sch``, ``a1_cross_ext``
   * - ref_drift
     - ss_bcs_passives
     - 23.0 ppm/C
     - 23.3 ppm/C
     - ``a1_cross_sch``, ``a1_cross_ext``
   * - ref_drift
     - ff_wcs_passives
     - 22.0 ppm/C
     - 21.6 ppm/C
     - ``a1_cross_sch``, ``a1_cross_ext``
   * - ref_drift
     - tt, slow, fast
     - 19.1, 23.2, 20.2 ppm/C
     - 19.0, 22.9, 19.8 ppm/C
     - ``a1_orasis_sch``, ``a1_orasis_ext``
   * - vref_window
     - tt, slow, fast, 10 samples each
     - 0.5941 to 0.6028 V
     - 0.5951 to 0.6023 V
     - ``a1_window_sch``, ``signoff run signoff/vref.toml``

At tt the drift rises from 11.0 to 19.1 ppm/C on the schematic (run ``base_tt_sch``), because the slope is now balanced across the corners instead of flat at tt. The reference's own configuration passes with this layout (DRC, LVS with 153 devices, vref_window and its planted fault). The mean of vref over the ten samples falls from 0.6005 to 0.5964 V at fast and moves by less than 1.1 mV at tt and slow (schematic runs ``base_window_sch`` and ``a1_window_sch``). The spread of these means over the three corners is 3.0 mV on the schematic and on the extracted layout, within the 2% budget. The current is not changed, because no mirror or sink is touched. With the ideal 10 nA bias the reference draws 131.9 nA from vsw at tt and 3.3 V, and at slow vref at 1.05 V on vsw is 0.10 mV below its value at 1.14 V, as before. Mismatch is slightly lower. In 300 samples at tt on the schematic vref has 2.09 mV sigma against 2.20 mV before (runs ``a1_mc300_sch`` and ``base_mc300_sch``). Note that 3 sigma is 1.05% of vref, so the 0.7% budget for mismatch is missed before and after the change. The ten samples of each sign-off corner read only 1.5 to 1.8 mV sigma.

The whole regulator does not take this reference as well. Its sign-off with the extracted core (``signoff run signoff/orasis.toml -j 2``, run ``a1_orasis``) gives no value for three rows at slow that the previous reference meets. vout_low and vout_high lose slow sample 3, which stops with "timestep too small" in an npn13G2 of the reference at 1.109 ms, and one_handoff loses its only run, because the overload bench stops the same way at 7.705 ms. phase_margin misses two of its twelve runs, because at slow with 200 uA neither gmin nor source stepping finds the operating point and the transient fallback settles in a state that the state check rejects. At both stops the reference has settled (vref 0.6034 V and vbe 0.601 V in a rerun of sample 3), and both runs go through when the 1 fF node floor is changed by 1% (0.99 fF for sample 3, 1.01 fF for the overload). The previous reference is only just clear of the overload stop, because its own overload run at slow stops at 7.695 ms with a floor of 1.01 fF (reruns of the sign-off decks). The failed operating point at 200 uA does not move with the floor. ovp_mismatch, which is open, reads 3.588 V at slow sample 10 in this run. The change is not ready to merge, because three met rows lose their values.

The runs named here are ``signoff sim`` and ``signoff run`` runs of 2026-12-24 in a working copy that held this change (``base_*`` runs held the previous cell). Their folders were not kept in the project.

Equal denser cells on the drawn divider (not kept)
--------------------------------------------------

The second attempt keeps the divider as drawn and the three cells equal, so that the only change is the cells' density. Every diode has nine units in series and every follower 13 units in parallel (density ratio 39), as in the first attempt but without its trim of cell 3 and of the divider. vref stays within 0.7 mV of its previous value at tt, and the drift at tt falls to 4.4 ppm/C, but the ff and ss corners with bcs passives keep less margin than with the first attempt.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Schematic
     - Extracted
     - Runs
   * - ref_drift
     - slow_hot
     - 10.0 ppm/C
     - 9.5 ppm/C
     - ``a2_cross_sch``, ``a2_cross_ext``
   * - ref_drift
     - fast_cold
     - 41.1 ppm/C
     - 39.4 ppm/C
     - ``a2_cross_sch``, ``a2_cross_ext``
   * - ref_drift
     - fast_hot_low
     - 43.8 ppm/C
     - 43.4 ppm/C
     - ``a2_cross_sch``, ``a2_cross_ext``
   * - ref_drift
     - ss_bcs_passives
     - 43.2 ppm/C
     - 43.5 ppm/C
     - ``a2_cross_sch``, ``a2_cross_ext``
   * - ref_drift
     - ff_wcs_passives
     - 33.8 ppm/C
     - 34.0 ppm/C
     - ``a2_cross_sch``, ``a2_cross_ext``
   * - ref_drift
     - tt, slow, fast
     - 4.2, 10.0, 41.1 ppm/C
     - 4.4, 9.5, 39.4 ppm/C
     - ``a2_orasis_sch``, ``a2_orasis_ext``
   * - vref_window
     - tt, slow, fast, 10 samples each
     - 0.5953 to 0.6031 V
     - 0.5955 to 0.6039 V
     - ``a2_window_sch``, ``signoff run signoff/vref.toml``

The reference's own configuration passes with this layout (DRC, LVS with 154 devices, vref_window and its planted fault). The means of the ten samples are 0.5998, 0.5988 and 0.5975 V at tt, slow and fast on the schematic, a spread of 2.3 mV. The current and the supply headroom at slow are those of the first attempt, and in 300 samples at tt vref has 2.09 mV sigma (run ``a2_mc300_sch``).

The whole regulator takes this reference worse than the first one. In its sign-off with the extracted core (run ``a2_orasis``), the npn13G2 of the reference stops the cold start, the start-up ramp and the transistor sweep of the model fit at slow near 1.119 ms, the 100 ms ramp at tt and at slow (51.9 and 76.1 ms) and the overload at slow at 7.705 ms. The rows function, handoff, uvlo_early, startup_corner_vin, slow_ramp_vout, slow_ramp_handoff, model_agreement, model_vout and one_handoff therefore lose a value, and ovp_mismatch reads 3.608 V at slow sample 7. vout_high is met at every sample (at most 1.2243 V at slow sample 2). This attempt did not aim at the start-up wind-up, and the change was not examined further. With the schematic of the same cell, the cold start and the overload at slow run through (run ``a2_slow_sch_tran``), so the stops come with the small nodes of the drawn cell (section Whole-circuit transient stopped at the npn13G2). They are as narrow as those of the first attempt, because the cold start at slow runs through when the 1 fF node floor is 0.99 or 2 fF (reruns of the sign-off deck). Both attempts add nine inner nodes to the diode strings, and both stop where the previous drawn cell runs through. The change is not ready to merge. A denser diode needs a whole-regulator transient that holds with the drawn reference before ref_drift can be mended this way.

The runs named here are ``signoff sim`` and ``signoff run`` runs of 2026-12-24 in a working copy that held this change. Their folders were not kept in the project.

First denser cells with refreshed nodesets (not kept)
-----------------------------------------------------

The third attempt takes the cell of the first one and tests whether its failed operating point came from the benches' nodesets, which still held the previous cell's node voltages. They were refreshed from the end of a cold start at tt, 3.3 V with the new cell (for example gate3 0.69 V instead of 0.66 V and nbias 0.41 V instead of 0.44 V). At slow, the loop bench now finds its operating point at 200 uA as well, and phase_margin reads 65.3 to 74.2 deg over its four cases. The transient stops stay: slow sample 3 of the Vout bench stops in the npn13G2 at 1.109 ms as before, since that bench starts cold and no nodeset reaches it, and the overload at slow stops at 9.887 ms instead of 7.705 ms, so vout_low, vout_high and one_handoff still lose values. The change was not kept. After three attempts the ref_drift misses at the ff crossing corners stay listed: each cell meets the stretch row at every crossing corner, but the whole regulator's transients do not yet hold with a changed drawn reference (``signoff sim signoff/orasis.toml vout loop overload --corner slow`` in a working copy, 2026-12-24, extracted core; its folder was not kept in the project).

Denser cells under the present solver practice (kept)
-----------------------------------------------------

The three attempts above were judged under the earlier solver options (gmin 1e-15 S and a 1 fF floor on every node), whose verdicts moved when the floor moved by 1%. The cell of the third attempt (nine diode units in series, 13 follower units, 12 in cell 3, R1 120.45 um, R2 148.59 um, nodesets from a cold start with this cell) was run again under the present practice (abstol 1e-15 A, chgtol 1e-18 C, a step limit of a ten-thousandth of the stop time) with the extracted core, and it is kept.

Every transient of the whole regulator runs through at tt, slow and fast with this reference, with no "timestep too small": the Vout bench with ten samples a corner, the cold start, the 1 ms ramps, the load step, the short at 1.6 and 3.3 V, the overload, the release step after 5, 30 and 100 ms, the quiescent current, the clamp and the UVLO ramp. Slow sample 3 of the Vout bench, which stopped in the earlier attempts, now gives 1.2108 to 1.2164 V, and the overload at slow, which stopped too, gives one ready_n edge each way.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - slow
     - fast
   * - ref_drift (ppm/C)
     - 18.96
     - 22.93
     - 19.85
   * - function (V)
     - 1.1997
     - 1.2052
     - 1.1986
   * - handoff (mV)
     - 0.501
     - 0.398
     - 0.744
   * - uvlo_early (V)
     - 1.647
     - 1.600
     - 1.615
   * - vout_low, vout_high, 10 samples (V)
     - 1.1893 to 1.2165
     - 1.1963 to 1.2192
     - 1.1883 to 1.2120
   * - startup, 3.3 V (ms)
     - 1.97
     - 1.95
     - 1.61
   * - startup_corner_vin (ms)
     - 2.10
     - 2.69
     - 1.61
   * - line (mV)
     - no value
     - 2.23
     - 2.59
   * - load_step (mV)
     - 22.1
     - 30.5
     - 14.7
   * - short_recovery, 1.6 and 3.3 V (ms)
     - 1.72, 1.31
     - 1.73, 1.17
     - 1.31, 1.05
   * - one_handoff (edges)
     - 1
     - 1
     - 1
   * - release_step, 5, 30 and 100 ms (mV)
     - 54.0, 50.9, 22.1
     - 61.3, 58.7, 52.3
     - 51.9, 42.8, 14.7
   * - quiescent (uA)
     - 0.543
     - 0.382
     - 0.880
   * - ovp (V)
     - 3.530
     - 3.577
     - 3.497
   * - uvlo_rise (V)
     - 1.458
     - 1.469
     - 1.453

At the five crossing corners the extracted reference reads 19.8 to 23.3 ppm/C, and the other crossing rows hold: iref_startup 7.40 to 15.7 nA, mux_drop at most 1.06 mV, uvlo_rise 1.450 to 1.470 V, ovp at most 3.554 V, function 1.190 to 1.211 V and handoff at most 0.771 mV. The reference's own configuration passes (DRC, LVS, vref_window 0.5818 to 0.6059 V over 60 runs, and its planted fault).

The line bench gives no value at tt. Its DC sweep fails Newton's method, dynamic and true gmin stepping and source stepping at the steered point (2.5 V) and at every point from 2.3 V down, so ngspice falls back to a transient operating point for each of them and the run reaches the sign-off's 30 minute limit. The same happens with the previous reference, whose line run at tt reaches the limit too (run ``base_line_tt``). A copy of the sign-off deck with an operating point and a sweep from 2.5 to 2.3 V shows the fallback's state: VOUT is 1.1997 V at 2.35 V, and at 2.3 V the transient fallback settles with VOUT at -0.77 V and vref at 0.12 V. With the previous extracted reference and its nodesets the same deck gives 1.2016 V and then the same -0.77 V and 0.12 V. The fault comes with the line bench's DC sweep under the present practice, not with the reference, and it is not mended here.

No Vout sample now winds up at slow (1.2192 V at most, sample 7). The mismatch draws of the other blocks can move when the reference gains devices, so slow sample 4 need not be the sample that wound up, and the wind-up is not shown to be mended.

The runs named here are ``signoff sim`` and ``signoff run`` runs of 2026-12-24 in a working copy that held this change (``base_line_tt`` held the previous cell). Their folders were not kept in the project.

Start-up wind-up closed by the fold sink
----------------------------------------

The wind-up at slow was not a matter of mismatch alone. At slow and 1.6 V the pass gate's pull-ups MF4 and MF7 gain about a third of their current from their large drain voltage, so in sample 4 they delivered 50.8 nA, exactly what the eleven-unit fold sink MF2 drew, and the fold node stalled at 0.467 V above the saturation detector's trip. Sample 1 stalled the same way at 0.39 V. MF2 now has 16 units, the fold node falls to 0.03 V whenever the pass gate is bottomed, the detector trips, and the EA output is held at the follower's level. Sample 4's cold-start peak fell from 1.568 to 1.2075 V (rerun of the sign-off deck). The follower carries about 130 nA in regulation instead of 80 nA, about 60 nA more quiescent current. The EA and follower loop with the pass gate held was two integrators with 5.6 deg of margin at slow and 1 uA. A damping amplifier (a follower replica MR1 at 10 nA and a pair with a tail of about 0.1 nA, about 2 nS from the replica's level to the EA output) makes it one integrator and a pole, with 55.2 deg at worst. Its tail bounds what it can do to the EA output, so it has no large-signal effect. With a loop gain that never reaches unity (the 200 uA places at slow) the loop bench prints 180 deg. Figures: vout_high 1.2200 V at slow with ten samples, startup_peak at most 1.2171 V over 30 slow samples (``signoff sim signoff/orasis.toml vout loop --corner slow`` in a working copy, 2026-12-24, extracted core).

Steered operating point lost after the follower change
------------------------------------------------------

With the damping amplifier and the qualified nob reset in, the short bench at slow, 1.6 V found no operating point. Dynamic gmin, true gmin and source stepping failed, and the transient fallback settled in the unstarted state (vref 0.19 V, VOUT at -6 mV), which the state check voided. The new nodes (rep, zs, zd, nobq and the NAND's stack node) had no nodesets. Nodesets for rep, zs and zd from a tt operating point, initial values for nobq and the stack node, and a hold on nobq in the DC and AC benches let the point converge by dynamic gmin stepping, and the short then recovered in 1.79 ms. The circuit was not changed for this.

Line edges reset the regulator
------------------------------

A 1.6 to 3.3 V VIN edge in 1 us after the hand-off took VOUT to 1.135 V at 200 uA and raised ready_n at every corner. The bias-missing detector nob is lifted by 74 fF from VIN and cleared by 10 nA, so it fired on any edge faster than about 0.13 V/us, reset the EA and the flag and handed the reference back to VIN. Its resets are now qualified by ea_ok: a NAND of nob and the inverted ea_ok drives nobq, which gates the EA and flag resets, so before the hand-off, and whenever a fall of uvlo_ok clears ea_ok, the detector acts as before. On the 10 us edges of the line_transient bench VOUT then stayed within 1.1773 to 1.2405 V at every corner and load, but at slow ready_n still rose twice. The UVLO guard's capacitor CG, 100 fF from VIN to the guard node gd, lifted gd from 0.04 to 0.71 V during the rising edge, the guard tripped about 40 us later, uvlo_ok fell and cleared ea_ok. CG hung from vsw instead of VIN (vsw follows VIN until the hand-off and sits on VOUT after it) cleared the edges at slow (no ready_n edge, VOUT 1.1756 to 1.2362 V at 200 uA), but the cold start at slow then raised uvlo_ok at VIN 0.600 V (0.628 V at 3.3 V) against the row uvlo_early's 1.35 V, because below about 0.6 V the multiplexer's switch does not yet carry vsw up with VIN, so CG no longer held the guard there (``signoff sim signoff/orasis.toml line_transient coldstart overload --corner slow --samples 0`` in a working copy, 2026-12-24). CG stays on VIN, and line_edge_ready at slow is open. A second attempt kept CG on VIN and added a hold on gd: while uvlo_ok is high, a sink of 24 times the UVLO's bias diode (about 60 nA nominal, 38 nA at slow, against the 17 nA that CG passes on a 10 us edge to 3.3 V), switched by uvlo_ok and in series with a device gated by vref, so that it lets go with the bias or the reference. In a working copy the line edges then gave no ready_n edge at slow (VOUT 1.1730 to 1.2375 V) or at fast, and the cold start at slow (uvlo_early 1.6 V), the UVLO thresholds at slow (1.4689 and 1.3455 V) and the short recoveries at slow (1.785 ms at 1.6 V, 1.247 ms at 3.3 V) held. The overload bench at slow could not be judged with it, because its steered operating point failed under KLU with or without the hold (Sign-off over CI's time limit), and the hold was not taken into this release, whose other rows (one_handoff, uvlo_early at tt and fast, the static start) were not run with it. line_edge_ready at slow stays open after two attempts.

Guard valid before the bias started
-----------------------------------

A start with VIN held static found the UVLO guard already valid when the bias started. Before the bias runs, gd is held invalid only by CG, a dV/dt path, and by the bias-free pull-up MG7, which passes 45 pA at 3.3 V but 2 fA at 1.6 V at slow. uvlo_ok was high as the bias came up, the OVP was armed on a reference that was still rising and pulled VIN down with about 20 mA. The bias start-up now also feeds the UVLO's bias through M12 (4u/1u, gate on the start-up node st) while the core is off, so MG6 pulls gd high before any consumer is biased, and M5 is weakened to 0.3u/4u so that M12 leads it at any level of st. A first try with M12 at 1u/1u beside the old M5 failed because both turned on together and the core ignited before gd rose (the shunt gate reached 3.1 V). Removing CG instead cleared the static start at tt but missed uvlo_early at fast (1.0855 V): on a 1 ms ramp the reference lags VIN, and the guard clears at vref of about 0.39 V at fast, so CG's 0.33 nA had been covering that case. CG stays.

Start-up string below VSS
-------------------------

The zero-current detector's pull-up on the start-up node is a string of long PMOS devices with their gates on VSS. As 16 devices of 0.3u/600u and then 32 of 0.3u/300u, runs stopped with "timestep too small" naming the reference's npn13G2 (the uvlo bench at fast, 3.32 ms; the static start at 3.3 V at tt and slow). Saving every node showed that the string's inner nodes dived one after another to 3.7 to 5.1 V below VSS and came back at up to 0.5 V/us, and the stop came on one of them. No junction clamps an inner node of a string below VSS, so this is taken as an artefact of the models of very long devices: as each device's channel forms, the quasi-static charge partition draws part of its charge from the inner node, which has almost no capacitance of its own.

64 devices of 0.3u/150u kept the lowest node within 6 mV of VSS on a 1 ms ramp, but the model fit's lift bench ramps VIN from zero in 0.1 ms, and there the string dived again and stopped the bench at tt and fast (at 79.6 us and 148 us, naming xbias.n2), so model_agreement and model_vout gave no value in CI. A string alone on the kit's models, with VIN from zero to 2.5 V, showed that the dive grows with the device length and the ramp rate: 64 of 150u dive to 1.4 V below VSS on a 0.5 ms ramp and to 6.7 V on 0.1 ms; 1 fF on every inner node, or the kit's non-quasi-static variant (rfmode=1), still left dives of 3.7 and 1.3 V on 0.1 ms. 96 devices of 0.3u/50u stay at or above VSS on a 0.1 ms ramp (25 V/ms, eight times the 1 ms start-up ramp to 3.3 V), and the lift bench runs through at tt. With half the squares of the 150u string, it passes about 6 nA at 3.3 V once the bias runs, against M6's 25 nA or more.

Sign-off over CI's time limit
-----------------------------

With the solver practice of the section Stops from the step control's floors, the new rows and the sign-off's mismatch samples, the CI run of the sign-off did not finish within CI's two hours (its spec check was cut off at 7182 s), and a local run on 8 cores had not finished after 83 minutes. A cold start at tt on its own took 211 s: 13,791 accepted time points, 36,512 Newton iterations, and of the time, 109 s loading the devices and 100 s factoring the matrix with ngspice's default Sparse solver (``rusage all``). The same deck with KLU took 103 s (7.5 s factoring), with the step limit at a two-thousandth of the stop time 164 s, and with both 64 s, each with the same figures (VOUT 1.2004 V, vsw offset 0.5 mV). KLU had stopped a 1 s ramp in the trial that led to the practice, before chgtol was lowered; with chgtol 1e-18 C, KLU and the two-thousandth step limit, the 1 s ramps at tt, slow and fast run through with the same figures as before (1.2005, 1.2057 and 1.1997 V; 0.5, 0.398 and 0.743 mV), as do the ten OVP samples at slow. The practice is now KLU with a step limit of a two-thousandth of the stop time. KLU does not serve every steered operating point, though: in the first pass of ``make robustness`` under it, the benches overload, release_step and short (which start from the handed-off state by .ic, at 200 uA or through the short's switch) failed dynamic gmin stepping, true gmin stepping and source stepping at slow or tt, warned of singular matrices at internal nodes of the PSP devices, fell back to a transient operating point, and two release_step runs at slow stopped. The same operating point of the overload bench converged by dynamic gmin stepping with Sparse, with either bias string, and a ``.option sparse`` after the configuration's options restored it. Those three benches were moved to Sparse, but the CI run of that commit (feed279, 2026-12-24) showed more: under KLU nine of the ten slow samples of the iq bench started unsettled (the state check voided them: 0.44 uA delivered into VOUT against 0.21 uA drawn), two slow OVP samples fell back to a transient operating point, and the line bench's DC sweep fell back at most points at slow and tt and failed its state check, so the locked line row had no value there. In the same run the vout bench's slow mismatch sample 1 had not finished after the sign-off's 30 minutes (the cold start alone of the same sample ran through under KLU in ``make mismatch``). Every bench that starts from the steered state by .ic now takes Sparse (the option sits in the include that sets that state), and so do the line bench and, until the section Sign-off over CI's time limit with the cold loop rows, the vout bench; the loop bench, whose operating point and state checks held at every corner and load under KLU, kept KLU (until the section Light-load margin lost with fast transistors at 0 C), as do the benches that start from zero. To shorten the longest single run, the overload bench's two cases (load ramp and VIN sag) are now two places of the one_handoff row instead of two transients in one run. The row startup_peak_cold (30 cold starts at slow) was taken out of the sign-off for its run time and then put back, because taking out a gate eases it; ``make mismatch`` runs the same cold start with 100 samples at slow outside CI.

Model-fit sweeps through a flip
-------------------------------

Under the same practice the fit's block benches stopped at slow where a DC sweep crossed a regenerative flip or a dead bias: the current-limit sweep of VIN up from 0.5 V failed every operating-point method at each point and stopped at 0.77 V in the bias string; the flag sweep stopped at VOUT 1.206 V as the flag comparator flipped; and the OVP sweep of VIN from 3.3 V stayed on the unfired side of the clamp's comparator (0.15 uA at 3.6 V), so the 10 uA point was not found. The current-limit sweep now runs down from 1.9 V, where the bias runs, to 1.0 V; the flag and the shunt are read from slow transient ramps (0.05 V/ms on VOUT, 0.1 V/ms on VIN). On the ramp at slow the clamp fired at 3.48 V with 21 mA and then disarmed itself, uvlo_ok falling 0.3 ms later, so the shunt's full current is now the largest before VIN reaches 3.6 V. At tt the ramp puts the flag 4.5 mV above the DC sweep's 1.1707 V. The fit runs through at the three corners, with model_agreement 1.7, 1.47 and 1.62 mV at tt, slow and fast (``signoff sim signoff/orasis.toml model_fit``, 2026-12-24).

Bias string of 96 unsettles the steered start at slow (open)
------------------------------------------------------------

The CI runs of commits feed279 and 5ce6032 (2026-12-24) showed two benches failing at slow with mismatch, under KLU and under Sparse alike, with the 96-device string of the section Start-up string below VSS in the cells. Nine of the ten slow samples of the iq bench failed their state check (0.44 uA delivered into VOUT against 0.21 uA drawn at 0.1 to 0.2 ms), and the vout bench's slow sample 1 had not finished after the sign-off's 30 minutes. The same iq deck of slow sample 2 with the 64-device string of 0.3u/150u passes its state check (0.468 uA), and with the 96-device string it fails again (reruns of the CI run's deck, 2026-12-24). So the cause of the iq failures is the string, not the solver, and moving the iq bench to Sparse was not needed for them. The vout sample has another cause, in the UVLO guard (Hand-off lost in slow mismatch sample 1). The 64-device string, however, stops the model fit's lift bench, which ramps VIN from zero in 0.1 ms. A string that is clean on that ramp and leaves the steered state settled at slow has not yet been found, and the present cells keep the 96-device string.

Light-load margin lost with fast transistors at 0 C
---------------------------------------------------

The loop broken at the pass gate kept only 38.8 deg at 1 uA with ff transistors, bcs passives and HBT at 0 C (VIN 3.3 V, ESR 10 mOhm, crossover 3.19 kHz), 39.4 deg with 0.5 Ohm of ESR and 41.7 to 42.2 deg at VIN 1.6 V, against 55.3 deg at the fast corner's 70 C. At 200 uA every case kept 78.8 deg or more (``signoff sim signoff/orasis.toml loop --corner fast`` with the row phase_margin_cold, 2026-12-25, on the cells of commit ffa0d75, extracted core). The sign-off had run the loop bench only at the fast corner's 70 C, where the fast process has its largest margin, and the crossing runs had no loop bench.

At 1 uA the pass gate's impedance was set by its weakest conductances. The diode MF5 (0.5u/20u) carried 44 pA, 1.2 nS, and the output conductance of the pull-up MF4 (0.43 nS) and of the cascode MF3 made up the rest, about 1.8 nS against some 80 fF, so the pass gate's pole lay near 3.5 kHz (operating point of the same deck at 3.3 V). Cold, the subthreshold transconductance of the follower and the pass device rises while those conductances fall, so the crossover rose from 2.47 kHz at 70 C to 3.19 kHz at 0 C and met that pole, and the phase at the crossover fell from -125 to -141 deg.

A second diode MF8 (0.5u/10u) from the pass gate, fed through MF9, which caps its current at about 5 nA, more than doubles the pass gate's conductance at light load (MF8 carries 0.09 nA and gives 2.5 nS at ff, 0 C, 1 uA). Above some tens of uA MF9 limits it, so at heavy load and during inrush MF5 sets the pass gate as before, and the fold sink still exceeds the pass gate's pull-ups (85 nA of MF4, MF7 and MF9 against its 160 nA). The crossover at ff, 0 C and 1 uA fell to 1.92 kHz, and the margin rose to 65.2 deg there. With the light-load diode (``signoff sim signoff/orasis.toml loop`` and ``signoff sim signoff/crossings/orasis.toml loop``, 2026-12-25, extracted core) the loop keeps 72.2 to 80.6 deg at tt, 68.7 to 79.0 deg at slow and 68.5 to 79.6 deg at fast, 65.2 to 79.7 deg with fast transistors at 0 C, and at least 61.5 deg at the five crossing corners (ss_bcs_passives, 1 uA). The follower loop keeps at least 55.2 deg (slow, 1 uA). The lower light-load crossover answers a load step a little later: the undershoot from 1 to 200 uA at slow grew from 22.2 to 26.1 mV, and after a release and a 5 ms wait from 44.4 to 49.2 mV. The other benches run at slow hold their rows as before (one_handoff 1 edge each way, short_recovery 1.78 and 1.24 ms, ovp 3.5765 V, line 2.28 mV), as do the start-up to 3.3 V (2.16, 2.02 and 1.73 ms at tt, slow and fast) and the quiescent current at tt (0.611 uA). The model fit follows the change mainly in ``gm`` (9.54 against 11.8 mS at tt) and ``rout`` (5.05 against 4.00 Ohm), and agrees with the transistors within 1.50 to 1.85 mV (``make model_fit``).

The new node md_light needed a nodeset. Without one the load step bench at slow lost its steered operating point (every DC method failed and the transient fallback settled unbiased). A nodeset of exactly VIN restored that bench, but the OVP bench at slow then lost the point, and its fallback settled with VOUT and vsw both near zero, which its state check (vsw within 10 mV of VOUT) accepted, so it read 2.690 V. Holding md_light at VIN with .ic instead sent the benches that start at 200 uA (release_step and overload) to a state with VOUT at 0.14 V, because at 200 uA md_light sits about 0.25 V below VIN. The nodeset is now 0.1 V below VIN, between the light-load and heavy-load levels. In operating points of copies of the sign-off decks (load step, OVP, release, overload and short benches at tt, slow and fast, and the loop and line benches at slow) it converged to the handed-off state every time, as did a nodeset 3 mV below VIN. Under KLU the loop bench lost the same point at slow and 1.6 V (at 1 uA without the nodeset, and at 200 uA with it, in copies of the sign-off deck). Under Sparse it converged in every case tried, so the loop bench now takes Sparse like the other benches that start from the steered state.

Sign-off over CI's time limit with the cold loop rows
-----------------------------------------------------

The CI run of commit 8163a23 (2026-12-25), which added the eight runs of the row phase_margin_cold, did not finish within CI's two hours. A local run of the same commit on a fresh clone had spent about 36,500 s of simulation in its first 82 minutes on 8 cores, with the cold starts of startup_peak_cold, most iq samples and the cold loop runs still to come. Two benches took most of it: the vout bench (30 samples, 14,100 s; 810 to 1,150 s for each slow sample) and the loop bench (12 runs, 5,200 s; about 670 s for each slow run).

The loop bench's operating point fails plain Newton within its 1000 iterations at every corner and load and is then found by gmin stepping, and ngspice finds it afresh for each of the four AC runs, for the state check and for the release transient, six times in all. In a copy of the CI run's deck at slow, 1 uA, 10 mOhm, one operating point took 84 s (20 s of failed Newton, 64 s of gmin stepping), and 35 s with noopiter, which goes straight to gmin stepping, with the same node voltages. The loop bench now takes noopiter, and it reads its state check from the first point of the release transient, which starts from the same operating point, instead of from an op of its own. Its 20 runs give the same figures as before to the printed digit (phase_margin 68.456 to 80.556 deg, phase_margin_cold 65.152 to 79.69 deg, follower_margin 55.156 deg at least) and took 140 to 186 s each, eight at a time (``signoff sim signoff/orasis.toml loop``, 2026-12-25).

The vout bench starts cold, from zero, and had taken Sparse only because its slow mismatch sample 1 did not finish under KLU, which Sparse did not mend, because the sample fails in the circuit (Hand-off lost in slow mismatch sample 1). Under KLU its 29 other samples give the same vout_min_v and vout_max_v as under Sparse in the local run of 8163a23, to the printed digit (1.18297 to 1.22554 V), and took 133 to 184 s each, eight at a time, against 810 to 1,150 s for a slow sample under Sparse (``signoff sim signoff/orasis.toml vout --samples 10``, 2026-12-25). The vout bench is back on KLU.

``.ci/run`` on a fresh clone of commit 86aaf4b (2026-12-25, with these two changes and with other runs sharing the 8 cores for part of the time) took 6,950 s: 5,472 s for the spec check and 1,412 s for the planted faults. It was not green. The overload bench's load ramp at slow (one_handoff, sag 0) did not finish within the sign-off's 30 minutes; it takes about 27 minutes under Sparse (1,585 s in the local run of 8163a23), which its steered start needs (under KLU every DC method failed and the transient fallback left VOUT and vsw at zero), so the bench is now given 60 minutes. The faults ldo_divider_long and ldo_divider_short were not caught, because the model fit of each faulty copy stops at slow on a negative load-step undershoot (see ``signoff/pending``). The iq and ovp benches took 4,451 s and 8,589 s of that run, with one slow sample of each reaching the 30 minutes. Both start from the steered state but keep their operating points under KLU: with KLU their nominal runs give the same figures (iq 0.611382 against 0.611351 uA at tt; ovp 3.529707, 3.576532 and 3.496750 V against 3.529707, 3.576534 and 3.496751 V at tt, slow and fast), as do iq samples 1 at tt and fast and ovp samples 1 at tt and fast and 2 at slow, in about half the time at tt and slow, and the OVP bench's slow sample 1 ran through in 691 s (VIN 3.5835 V at most; copies of that run's decks). Both now set KLU after the steered include. Under KLU too, the iq bench's slow sample 1 had not finished after 24 minutes.

Hand-off lost in slow mismatch sample 1 (open)
----------------------------------------------

The vout bench's slow mismatch sample 1 was written down as a run that did not finish, and put down to the 96-device bias string. It fails in the circuit. The UVLO guard's chain (MG1 and MG2 from vsw into the diode stack MG3 and MG4) needs about 1.35 V for its full current in this sample (ra is 1.345 V while vsw is still on VIN). Once vsw is on the 1.2 V rail, MG2 runs out of headroom, MG5 can no longer pull the guard node gd below MG6, uvlo_ok falls, ready_n rises and vsw returns to VIN; the guard then clears and the reference is handed to VOUT again. Runs on commit ffa0d75 (extracted core, ss with wcs passives and HBT, 0 C, VIN ramped from zero to 3.3 V in 1 ms through 10 Ohm, 10 uA): the hand-off comes at 2.04 ms, gd has risen to 1.32 V about 0.16 ms later, and the hand-off repeats about every 50 us (ten by 2.6 ms). With vsw held on VOUT at VIN 3.3 V the operating point leaves 13 mV across MG2 (vsw 1.2026 V, ra 1.1895 V), with gd at 3.26 V and uvlo_ok low, so the handed-off state is not an equilibrium; the nominal slow corner leaves 81 mV, and slow samples 2 to 5 leave 45 to 131 mV. In the vout bench of the present cells the sample hands off at 1.6 V, and once VIN has risen to 3.3 V ready_n rises (1.65 V above VIN/2 at 11.26 ms) and vsw leaves VOUT by up to 1.98 V, before KLU stops the run at 11.28 ms (``.ci/run`` on a fresh clone of commit 1862862, 2026-12-25).

The bias string is not the cause: with MG3 ten times wider and the 96-device string kept, the same sample on ffa0d75 hands off once, uvlo_ok stays high, the run completes through the load step, and VOUT reads 1.205 V. Sample 1 with the 64-device string, which ran through, was a different draw of the UVLO's devices, because a cell that gains devices moves the mismatch draws of the other blocks. The cause went unseen because the hand-off rows without mismatch leave MG2 81 mV or more, the cold starts with mismatch at slow (startup_peak_cold) end at 1.6 V, and the vout bench, whose state check does fail on this sample, saves VOUT, vsw, ready_n and the bias node but none of the guard's nodes. The wider MG3 is not in the cells, so vout_low, vout_high and startup_peak stay open with this sample failing. With the 23 pF integrator the sample reached the sign-off's 30 minutes in the vout bench instead (``.ci/run`` on a fresh clone of commit 39a3f8c, 2026-12-26); the guard's headroom was not measured again on those cells.

Start-up too slow with fast transistors and worst-case passives
---------------------------------------------------------------

With ff transistors against wcs resistors, capacitors and HBT at 27 C, VIN ramped from zero to 3.3 V in 1 ms, the start-up took 3.30 ms against the 3 ms of the start-up row (``signoff sim signoff/crossings/orasis.toml startup --corner ss_bcs_passives,ff_wcs_passives --at vdd=3.3`` on commit d219403, 2026-12-26, extracted core: 3.2967 ms at ff_wcs_passives, 1.3011 ms at ss_bcs_passives). The sign-off runs the row at tt, slow and fast only (2.02 ms at slow on the same cells and day), and the crossing runs' cold-start bench judged VOUT and the hand-off but not the time, so the row was not held to 3 ms at the crossings until it joined the crossing configuration.

After the ramp VOUT approaches its final value only as fast as the error amplifier's integrator lets its output rise. The integrator's unity-gain frequency is the degenerated pair's transconductance, about the inverse of the 16.6 MOhm rhigh resistor RA1, over the MIM capacitor CA1. The worst-case passives raise rhigh's sheet resistance by a quarter and the MIM capacitance by a tenth, so both move the same way and the approach slows by about a third against tt.

CA1 is now three units of 71 um by 71 um (23 pF) in place of four (30 pF). The same runs on the mended cells read 2.6494 ms at ff_wcs_passives and 1.1762 ms at ss_bcs_passives, and at the sign-off corners 1.41 to 1.73 ms with VIN ramped to 3.3 V (``signoff sim signoff/orasis.toml startup --corner tt,slow,fast``, 2026-12-26). The faster integrator costs phase margin where the passives are best-case: the least margin at the crossing corners fell from 61.5 to 55.9 deg (ss_bcs_passives, 1 uA), and the follower loop keeps at least 65.2 deg there. Two units were not tried: they would double the crossover, and from 61.5 deg that would leave little above the 45 deg of the row.

At slow with VIN ramped only to 1.6 V the faster integrator outruns what the pass device can charge into 1 uF with 0.75 V of headroom. While VOUT is between 0.84 and 0.96 V, the EA output rises until the fold node falls below the saturation detector's threshold, MA9 pulls the EA output back by about 50 mV and the pass gate shuts: it rose above 0.8 V four times between 1.68 and 2.02 ms, for 15 to 31 us each (a copy of the slow start-up deck with the EA output, fold, sat and pass gate saved). VOUT pauses without falling, and the start-up to the corner's VIN at slow takes 2.84 ms against 2.76 ms with four units (same runs), inside the 3 ms of the own row startup_corner_vin.

The model fit at slow then stopped on its own start-up check with a negative load-step undershoot (-0.65 mV). Its load step came 1 ms into a transient that starts from an operating point. With four units, dynamic gmin stepping finds the regulated point at slow, 1.6 V (VOUT 1.2056 V); with three, it fails, as do true gmin stepping and source stepping, and ngspice's transient operating point left VOUT at -0.06 V, so the step fell into a start-up (VOUT 0.820 V at 1 ms; copies of the fit's deck, 2026-12-26). The capacitor does not change the DC solution, so the two differ only in the path the solver took. The fit's load step now comes at 8 ms, after the regulator has settled from such a start, and the fit stops unless VOUT moved by less than 0.5 mV over the millisecond before the step.

With that mended, the fit's regulator bench at slow found the regulator's unbiased DC state at VIN 1.6 V (VOUT -0.77 V, the bias stack of the regulator without current, nob high), by dynamic gmin stepping from a fresh operating point. The fit took it for a line of 1.16 V/V and wrote a card whose model never started, so the model's own run stopped on a missing measure. The bench now reaches 1.6 and 3.3 V by DC sweeps from the regulated point at 2.5 V (VOUT 1.2056 V at 1.6 V at slow), and the fit stops unless VOUT at 1.6 and 3.3 V and at 200 uA lies within 2% of the figure at 2.5 V.

Cold start into the full load stalled at slow, 1.6 V
----------------------------------------------------

At slow, with VIN ramped from zero to 1.6 V in 1 ms and 200 uA drawn from the start, VOUT stayed near 0.92 V and the reference was never handed to it (``signoff sim signoff/orasis.toml startup_load --corner slow`` on commit bb5b5a0, 2026-12-26, extracted core: 0.92022 V at 8 ms, against 1.14 to 1.26 V). Every cold start in the benches began with no load or 10 uA, and 200 uA was drawn only after the hand-off, so no row saw it until the bench startup_load and its row startup_full_load were written.

The saturation detector held the regulator in a relaxation cycle. To carry 200 uA from 1.6 V the pass gate must sit near 0.3 V, so the fold node runs close to the detector's trip at about 0.2 V whenever the EA output climbs faster than VOUT can follow. Each trip turned MA9 fully on. It sank up to 4.0 uA, a hundred times what the EA sources, pulled the EA output down by about 80 mV on the 23 pF of CA1, and the pass gate went to VIN for about 20 us while the load discharged the 1 uF. The detector tripped 73 times between 1.6 and 8 ms, and the EA output never rose above 0.122 V, against about 0.38 V in regulation (a copy of the bench's deck with the EA output, fold, sat, the pass gate and MA9's current saved). With four units of CA1 each pull-back was smaller, the pass gate stayed below about 1.15 V and the regulator crept out of the cycle, so the change to 23 pF turned a slow start into a stall.

MA9 is now 0.5 um wide and 20 um long in place of 1 um by 1 um. In the same copy of the deck it sinks at most 0.24 uA, the pass gate stays below 0.67 V after 1.6 ms, and VOUT reads 1.2048 V at 8 ms. A trip then only stops the EA's climb until VOUT catches up, and while the pass gate stays bottomed (a short, an overload, the ramp) the EA output is still pulled to VSS. At fast, with VIN ramped to 3.3 V, the detector does not trip after the ramp. The planted fault ldo_reset_strong draws MA9 at 1 um by 1 um again, so the fault check runs the stalling circuit above. The row reads 1.1995, 1.2048 and 1.1989 V at tt, slow and fast (``signoff sim signoff/orasis.toml startup_load startup``, 2026-12-26, extracted core) and 1.1913 to 1.2113 V at the five crossing corners (``signoff sim signoff/crossings/orasis.toml``, same day). Because the pass device no longer shuts during the start-up, the start-up to the corner's VIN at slow takes 2.58 ms instead of 2.84 ms. The start-up with ff transistors and wcs passives takes 2.65 ms, and the crossing margins stay at 55.9 deg at least.

A first cut put an eight-unit sink from nbias (MA10) in series with MA9, which capped the reset at 80 nA at every corner and regulated as well (1.2048 V at slow, up to 50.5 nA in MA9). It was not kept, because the node between the two devices moved the steered operating points at slow. The load step and the loop at 1 uA failed every DC method and ngspice's transient operating point settled in the unbiased state (VOUT near zero, vsw on VIN), which the benches' state checks voided. Nodesets at VSS on that node and on sat carried those two but then sent the loop at 200 uA the same way (``signoff sim signoff/orasis.toml load_step loop`` on working copies, 2026-12-26). The longer MA9 adds no node, and those benches converge from the same nodesets as before.

With the long MA9 the clamp bench's operating point at slow, which it solved under KLU, fell into the unbiased state (VOUT and vsw near zero) in the nominal run and in mismatch samples 2, 3, 6 and 8. The bench's state check compared vsw with VOUT only, so it passed these runs, and the clamp read 2.68 V because the regulator never started (``.ci/run`` on a fresh clone of commit f2fc456, 2026-12-26). Samples 2 and 3 had read the same in earlier runs. The clamp bench now runs under Sparse like the other benches that start from the steered state, and its state check also requires VOUT above 1.1 V. Under Sparse the nominal slow run starts handed off (VOUT 1.2056 V, clamp 3.5766 V, a copy of the bench's deck). In the CI run of commit 7172b53 the nominal slow run reads the same, samples 6 and 8 read 3.6026 and 3.6132 V as before the long MA9, and samples 2, 3 and 10 still start unbiased and are now voided, so ovp_mismatch stays open.
