ORASIS datasheet
================

ORASIS is a nanopower 1.2 V linear regulator hard macro on IHP SG13G2 for the always-on domain of a harvester-powered microcontroller. It takes 1.6 to 3.3 V from a supercapacitor, delivers 0 to 200 uA into an external 1 uF capacitor, and draws about 0.5 uA itself, untrimmed. It feeds the RTC, the retention SRAM and the wake-up logic.

Its 0.6 V reference starts from VIN, which is the only supply at a cold start. Once the UVLO sees enough VIN and the error amplifier reports that VOUT is in regulation, a supply multiplexer moves the reference onto VOUT (the hand-off). From then on the reference runs from the quiet regulated rail, and line changes reach it only through the regulator's own rejection. A clamp on VIN keeps the supercapacitor below 3.6 V while the harvester charges it.

.. image:: layout_vref.png
   :alt: Layout of the reference, drawn with common-centroid PTAT pairs

.. image:: layout_supply_mux.png
   :alt: Layout of the supply multiplexer

The reference and the supply multiplexer (above) form the drawn core. The other blocks are delivered as transistor-level schematics with estimated wire loads.

Views
-----

.. list-table::
   :header-rows: 1

   * - View
     - Where
   * - Schematics of the leaves (ibias, vref, supply_mux, ldo, uvlo, ovp, ctrl)
     - ``cells/*.sch``, netlisted by ``make netlists`` into ``build/``
   * - Top level
     - ``cells/orasis.spice``
   * - Layout of the core, with its extracted netlist
     - ``make layout`` and ``make extracted`` (``build/gds/``, ``build/extracted/``)
   * - Verilog-A model
     - ``model/orasis.va``, fitted per corner by ``make model_fit`` (Behavioural model, ``doc/model.rst``)

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Range
     - Description
   * - VIN
     - supply
     - 1.6 to 3.3 V, clamped below 3.6 V
     - Supercapacitor or harvester storage
   * - VOUT
     - output
     - 1.2 V, 0 to 200 uA
     - Pass-device drain, to the 1 uF capacitor
   * - VSENSE
     - input
     - 1.2 V
     - Regulation sense, to be tied to VOUT at the capacitor
   * - VSS
     - ground
     -
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Maximum
   * - VIN in regulation
     - 1.6 V
     - 3.3 V
   * - Load current
     - 0
     - 200 uA
   * - Output capacitor
     - 1 uF
     -
   * - Output capacitor ESR
     - 10 mOhm
     - 0.5 Ohm
   * - Temperature
     - 0 C
     - 70 C
   * - Current forced into VIN by the harvester
     -
     - 1 mA

Electrical characteristics
--------------------------

The figures are simulated at three corners: tt (typical process, VIN 2.5 V, 27 C), slow (ss, 1.6 V, 0 C, worst-case passives) and fast (ff, 3.3 V, 70 C, best-case passives). Typical is the tt figure, and minimum and maximum are the extremes over the three corners, with the corner that gave them. Unless the table says otherwise, a figure comes from the transistor-level schematics with the reference and the multiplexer as their extracted layouts (the extracted core), in the release run of 2026-12-23 (``signoff run signoff/orasis.toml --release`` on commit acf03e1). The load is 10 uA, the capacitor 1 uF, and VIN comes through 10 Ohm. These figures are of the earlier design, except in the rows that name a run of the present design. The present design (a stronger fold sink against start-up wind-up, a damped follower loop, a static bias start-up, a reference with denser PTAT diodes and a 23 pF integrator in the error amplifier) has no finished sign-off run yet. In the last CI run before the integrator went from 30 to 23 pF (``.ci/run`` on a fresh clone of commit 1862862, 2026-12-25, extracted core), VOUT with mismatch lies within 1.18297 to 1.22554 V over 29 of the 30 samples, and the cold start's highest VOUT is 1.2214 V. Slow mismatch sample 1 fails: once vsw is on the 1.2 V rail with VIN near 3.3 V, the UVLO guard's mirror MG2 lacks headroom, so uvlo_ok falls and the reference is handed back and forth between VIN and VOUT. The quiescent current at tt is 0.611 uA, and with mismatch at fast it reaches 1.1385 uA. With the 23 pF integrator (``.ci/run`` on a fresh clone of commit 39a3f8c, 2026-12-26, extracted core) the 29 samples that finish read 1.18338 to 1.22518 V with start-up peaks of at most 1.2222 V, slow sample 1 reaches the sign-off's 30 minutes, and the quiescent figures are unchanged (0.611 uA at tt, 1.1385 uA at fast with mismatch).

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Conditions and source
   * - Output voltage after a cold start
     - 1.2017 V (tt)
     - 1.2017 V
     - 1.2064 V (slow)
     - ramp from zero to the corner's VIN in 1 ms, read at 6 ms
   * - Output voltage with mismatch
     - 1.1863 V (tt)
     -
     - 1.2189 V (slow)
     - VIN 1.6 to 3.3 V, load 0 to 200 uA, 10 samples a corner; one slow sample reaches 1.5955 V, see Known limitations
   * - Line regulation
     - 2.17 mV (slow)
     - 2.41 mV
     - 2.41 mV (tt)
     - VOUT change over VIN 1.6 to 3.3 V
   * - Load transient undershoot
     - 16.2 mV (fast)
     - 20.4 mV
     - 25.0 mV (slow)
     - 1 to 200 uA in 1 us. Present design, from ``signoff sim signoff/orasis.toml load_step``, 2026-12-26
   * - Undershoot after a light-load wait
     - 14.7 mV (fast, 100 ms)
     - 22.1 to 54.0 mV
     - 61.4 mV (slow, 5 ms)
     - 200 uA released, wait of 5, 30 or 100 ms, then 1 to 200 uA
   * - Quiescent current from VIN
     -
     - 0.611 uA
     - 0.990 uA (fast, 70 C)
     - VIN 3.3 V, no load. Present design, from ``signoff sim signoff/orasis.toml iq --corner tt,fast``, 2026-12-26; with mismatch up to 1.1385 uA at fast, see Known limitations
   * - Phase margin
     - 63.9 deg (slow, 1 uA, 10 mOhm)
     - 68.4 to 77.9 deg
     - 77.9 deg (tt, 200 uA, 0.5 Ohm)
     - 1 and 200 uA, ESR 10 mOhm and 0.5 Ohm, broken at the pass gate; with fast transistors at 0 C, 62.4 deg at least (1 uA, VIN 3.3 V). Present design, from ``signoff sim signoff/orasis.toml loop``, 2026-12-26
   * - Start-up time to 3.3 V
     - 1.41 ms (fast)
     - 1.73 ms
     - 1.73 ms (tt)
     - VIN ramp from zero to 3.3 V in 1 ms, to VOUT within 2% of final; 2.65 ms with ff transistors and wcs passives at 27 C. Present design, from ``signoff sim signoff/orasis.toml startup`` and ``signoff sim signoff/crossings/orasis.toml startup``, 2026-12-26
   * - Start-up time to the corner's VIN
     - 1.41 ms (fast)
     - 1.88 ms
     - 2.58 ms (slow)
     - ramp from zero to the corner's VIN in 1 ms. Present design, same run
   * - Output voltage after a cold start into the full load
     - 1.1989 V (fast)
     - 1.1995 V
     - 1.2048 V (slow)
     - ramp from zero to the corner's VIN in 1 ms with 200 uA drawn from the start, read 7 ms after the ramp; 1.1913 to 1.2113 V at the five crossing corners. Present design, from ``signoff sim signoff/orasis.toml startup_load`` and ``signoff sim signoff/crossings/orasis.toml startup_load``, 2026-12-26
   * - Recovery from a 1 Ohm short on VOUT
     - 1.06 ms (fast, 3.3 V)
     - 1.32 to 1.73 ms
     - 1.73 ms (slow, 1.6 V)
     - time to VOUT within 2% after the short is released
   * - Reference supply minus VOUT after the hand-off
     - 0.397 mV (slow)
     - 0.499 mV
     - 0.740 mV (fast)
     - drop across the multiplexer's VOUT switch
   * - UVLO rising threshold
     - 1.458 V (fast)
     - 1.461 V
     - 1.470 V (slow)
     - slow VIN ramp
   * - UVLO falling threshold
     - 1.343 V (tt)
     - 1.343 V
     - 1.347 V (slow)
     - slow VIN ramp; from the uvlo bench's log of the same run
   * - VIN clamp
     - 3.510 V (fast)
     - 3.536 V
     - 3.581 V (slow)
     - highest VIN with 1 mA forced into VIN
   * - VIN ripple under the clamp
     - 544 mV (fast)
     - 741 mV
     - 898 mV (slow)
     - peak to peak over the last 1 ms of the clamp bench; see Known limitations
   * - Output voltage, VSENSE open
     - 1.2156 V (tt)
     - 1.2156 V
     - 1.2194 V (slow)
     - cold start with VSENSE left open
   * - Reference drift
     -
     - 11.0 ppm/C
     -
     - 0 to 70 C, box method, tt
   * - Bias current after a 10 ms supply ramp
     - 6.24 nA (slow)
     - 9.24 nA
     - 15.8 nA (fast)
     - reference supply ramped from zero to 1.2 V
   * - PSRR at 10 uA
     - 40.2 dB (fast, 1 kHz)
     -
     - 54.6 dB (slow, 10 kHz)
     - 100 Hz, 1 kHz and 10 kHz, ``make records``; the table is below
   * - Output noise, 10 Hz to 100 kHz
     - 130 uV rms (slow)
     - 150 uV rms
     - 173 uV rms (fast)
     - estimate from ``.noise`` at 10 uA, ``make records``
   * - Peak input current at a cold start
     - 1.57 mA (slow)
     - 3.83 mA
     - 3.83 mA (fast)
     - ramp to the corner's VIN in 1 ms through 10 Ohm, ``make records``
   * - Model against transistors, VOUT over the VIN sweep
     -
     - 1.36 mV
     - 1.36 mV (tt)
     - largest difference at 10 uA, VIN 1.6 to 3.3 V; slow 1.14 mV, fast 1.33 mV in the release run (1.32 mV in the fresh-clone CI run of commit e9a60b9, after the start-up fit)

Start-up and hand-off
---------------------

.. image:: plot_coldstart.png
   :alt: VIN, VOUT, the reference supply and ready_n during a cold start at tt

The sequence of a cold start is as follows (tt, extracted core, ``make plots``, 2026-12-23):

1. VIN ramps from zero. Without bias every block rests in its safe state: the UVLO output and the regulation flag are low, ready_n is high, and the reference supply vsw follows VIN. The error amplifier output rests at VSS, so VOUT stays low.
2. Near VIN of 0.6 V (0.56 to 0.69 V over the corners, from the model fit) the bias starts, and the reference settles from below. VOUT rises toward 1.2 V. While it is far below its target, the pass device charges the 1 uF at its current limit, which sets the inrush current.
3. Above the UVLO's rising threshold (about 1.46 V) the OVP clamp is armed. When the error amplifier also reports regulation, ready_n falls and vsw moves from VIN to VOUT. At tt this happens at about 2.1 ms, after the 1 ms ramp to 2.5 V.
4. If VIN falls below the falling threshold (about 1.34 V), or VOUT collapses under an overload or a short, the reference moves back to VIN within microseconds, and the sequence repeats when the fault is gone.

.. image:: plot_slow_ramp.png
   :alt: Time to regulation against the VIN ramp time from the model

A supercapacitor charged by a harvester ramps far slower than 1 ms. The fitted model gives the time to regulation for ramps of 1 ms to 100 s (``make slow_ramp``, Slow-ramp start-up, ``doc/record_slow_ramp.rst``). In the model, on ramps of 1 s and longer VOUT reaches its 2% band while VIN passes about 1.18 to 1.21 V (1.21 to 1.25 V on 100 ms ramps), with the reference still on VIN, and the hand-off follows when VIN crosses the UVLO threshold (1.436 to 1.456 V on ramps of 100 ms and longer). On 10 ms and faster ramps the error amplifier's settling sets the time, and the hand-off comes after VIN has passed the threshold. On a 1 ms ramp the model regulates 4% to 22% sooner than the transistors (1.79 against 1.87 ms at tt and 2.22 against 2.84 ms at slow, ``make model_fit``, 2026-12-26), so its times for the shortest ramps are bounds. The transistors' own 100 ms ramp is a row of the sign-off: VOUT reads 1.2018 to 1.2064 V 30 ms after the ramp, with vsw within 0.74 mV of VOUT.

Typical curves
--------------

.. image:: plot_vout_vin.png
   :alt: VOUT against VIN at 10 uA at the three corners

VOUT against VIN at 10 uA at the three corners (``make plots``, extracted core). The sweep runs at 0.05 V/ms and reads 0.10 to 0.16 mV above the DC solution.

.. image:: plot_load_step.png
   :alt: VOUT during a load step from 1 to 200 uA and back at tt

A load step from 1 to 200 uA and back at tt (``make plots``, extracted core).

.. image:: plot_loop.png
   :alt: Loop gain and phase at the pass gate at 10 and 200 uA

Loop gain and phase at tt, broken at the pass gate by Tian's method, at 10 and 200 uA with 0.1 Ohm ESR (``make plots``, extracted core).

.. image:: plot_efficiency.png
   :alt: Efficiency against load current at three VIN from the model

Efficiency against load at tt from the fitted model (``make efficiency``, Efficiency against load, ``doc/record_efficiency.rst``). Above 10 uA it approaches VOUT over VIN, the limit of a linear regulator: 75% at 1.6 V, 48% at 2.5 V and 36% at 3.3 V. Below 10 uA the regulator's own current takes a growing share, and at 1 uA the efficiency is 50% at 1.6 V and 24% at 3.3 V (tt).

Records
-------

Quiescent current over temperature and VIN comes from the model (``make quiescent``, Quiescent current over temperature and VIN, ``doc/record_quiescent.rst``). It rises with temperature and slightly with VIN, and it is closest to the specification's 1 uA at fast, 70 C and 3.3 V. There the model gives 0.982 uA (``make quiescent``, 2026-12-26) and the transistors 0.990 uA (``signoff sim signoff/orasis.toml iq --corner tt,fast``, 2026-12-26, extracted core). At tt, 27 C and 3.3 V the transistors draw 0.611 uA (same run), and at slow, 0 C the model gives 0.424 uA.

PSRR at the corner's VIN with 1 uF and 0.1 Ohm, from ``.ac`` (``make records``, extracted core, Records from the transistors, ``doc/records.rst``):

.. list-table::
   :header-rows: 1

   * - Load
     - Frequency
     - tt (2.5 V)
     - slow (1.6 V)
     - fast (3.3 V)
   * - 10 uA
     - 100 Hz
     - 52.5 dB
     - 51.0 dB
     - 50.3 dB
   * - 10 uA
     - 1 kHz
     - 45.4 dB
     - 45.1 dB
     - 40.2 dB
   * - 10 uA
     - 10 kHz
     - 51.9 dB
     - 54.6 dB
     - 49.3 dB
   * - 200 uA
     - 100 Hz
     - 49.8 dB
     - 42.4 dB
     - 49.2 dB
   * - 200 uA
     - 1 kHz
     - 44.3 dB
     - 38.5 dB
     - 39.7 dB
   * - 200 uA
     - 10 kHz
     - 53.4 dB
     - 50.6 dB
     - 52.2 dB

The output noise is an estimate from ``.noise``, because ngspice's devices make no noise in a transient. It is 150 uV rms from 10 Hz to 100 kHz at tt, mostly from the error amplifier's tail devices, its degeneration resistor and the bias cell. A retention SRAM and an RTC are not sensitive to it, but an ADC reference should not be taken from VOUT.

Integration notes
-----------------

Place the 1 uF capacitor close to the macro, with an ESR between 10 mOhm and 0.5 Ohm. The loop is stable without help from the ESR zero, and a ceramic capacitor is the intended part. The regulator cannot discharge VOUT, so a load below about 1 uA leaves VOUT slightly high after a transient until the load draws it back.

Tie VSENSE to VOUT at the capacitor's pad, so that the drop of the VOUT wire is regulated out. If VSENSE is left open, an internal 75 kOhm tie keeps VOUT regulated at about 1.22 V, which is inside the 5% window but not the intended use.

Connect VIN to the supercapacitor. The clamp holds VIN at 3.51 to 3.58 V with 1 mA forced in, and it is armed only above the UVLO threshold. During a cold start to the corner's VIN the pass device charges the 1 uF with up to 3.8 mA for well under a millisecond, which a supercapacitor supplies easily, but a source weaker than that lengthens the start-up. When the hand-off comes with VIN near 3.3 V, as after a fast ramp, the clamp can fire for some tens of microseconds while vref settles on VOUT, and it then draws tens of milliamperes from VIN. On a ramp from zero to 3.3 V in 1 ms through 10 Ohm at 10 uA, vref dips at the hand-off by 37 mV at ss with wcs passives at 0 C and by 36 mV at ff with bcs passives at 0 C, below the clamp's tap (0.574 V at 3.3 V); the shunt's gate stays above 0.5 V for 33 and 27 us, and the input current peaks at 15.9 and 23.1 mA. At tt (27 C) vref dips by 29 mV, the shunt's gate reaches 0.84 V and the input current after the hand-off stays below 0.5 mA; at fast (70 C) vref dips by 25 mV and the clamp stays off. The charge itself peaks at 5.1 mA at tt and 4.1 mA at fast (transistor runs of the cold-start deck on the cells of commit 1862862, extracted core, 2026-12-25). Below the UVLO's falling threshold the reference returns to VIN.

Known limitations
-----------------

These rows are open for the present design (``signoff/pending``):

- The VIN clamp does not settle. It holds VIN below 3.6 V at 1 mA at the nominal sample, but it does so as a relaxation oscillator, with 537 to 889 mV of ripple against the 20 mV of the own row. The clamp loop therefore has no operating point at which its phase margin can be measured. With mismatch, two of the ten slow samples exceed 3.6 V (3.613 V highest).
- At slow, a VIN edge from 1.6 to 3.3 V in 10 us after the hand-off raises ready_n twice, because the UVLO guard's capacitor from VIN trips the guard. VOUT stays within 1.1729 to 1.2377 V, but the reference returns to VIN for a moment.
- With mismatch, the quiescent current at fast, 70 C and 3.3 V exceeds 1 uA in five of ten samples (1.1385 uA highest).
- At slow with mismatch, the bias start-up string of the present cells leaves the steered start of the iq bench unsettled, so the slow corner's quiescent current with mismatch is not judged. Slow mismatch sample 1 fails: once vsw is on the 1.2 V rail with VIN near 3.3 V, the UVLO guard's mirror MG2 lacks headroom, so uvlo_ok falls and the reference is handed back and forth between VIN and VOUT. The bias string is not the cause. The output-voltage rows with mismatch are therefore unmet.

With the denser reference, the drift at the crossing corners is 19.8 to 23.3 ppm/C (``signoff sim signoff/crossings/orasis.toml ref_tc``, extracted core, 2026-12-24), within the stretch goal of 50 ppm/C.
