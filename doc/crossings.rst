Crossing corners
================

The sign-off corners move process, supply and temperature together: tt at 2.5 V and 27 C, slow (ss, 1.6 V, 0 C, wcs passives) and fast (ff, 3.3 V, 70 C, bcs passives). A block that is sensitive to one of these alone can be worst where they cross, for example a slow process when hot, or fast transistors with slow passives. The crossing runs take the shortest bench of each block to five such corners and keep a record of the figures. They are not part of the sign-off, and CI does not run them.

Corners
-------

The first three corners keep the passives and HBT of the sign-off corner with the same MOS process, so each of them differs from slow or fast in temperature or VIN only. The last two swap the passives against the transistors at the typical supply and temperature. The benches feed vreg to the reference and the multiplexer.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Resistors, capacitors, HBT
     - Temperature
     - VIN
     - vreg
   * - slow_hot
     - ss
     - wcs
     - 70 C
     - 1.6 V
     - 1.14 V
   * - fast_cold
     - ff
     - bcs
     - 0 C
     - 3.3 V
     - 1.26 V
   * - fast_hot_low
     - ff
     - bcs
     - 70 C
     - 1.6 V
     - 1.14 V
   * - ss_bcs_passives
     - ss
     - bcs
     - 27 C
     - 2.5 V
     - 1.2 V
   * - ff_wcs_passives
     - ff
     - wcs
     - 27 C
     - 2.5 V
     - 1.2 V

Benches and rows
----------------

Each bench is judged by the project's rows that it feeds, with the same limits as in the sign-off. The configuration is ``signoff/crossings/orasis.toml``. It simulates the same netlists as ``signoff/orasis.toml``, the extracted multiplexer included, and it does not include the locked limits file, because the corners there would clash with its own. Rows that the sign-off runs at tt alone (ref_drift) run here at every crossing corner.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Row
     - Limit
   * - ibias
     - iref_start
     - iref_startup
     - at least 1 nA
   * - vref
     - ref_tc
     - ref_drift (stretch)
     - at most 50 ppm/C
   * - supply_mux
     - mux_drop
     - mux_drop, at VIN 1.6 and 3.3 V
     - at most 3 mV
   * - ldo
     - line
     - line
     - at most 12 mV
   * - uvlo
     - uvlo
     - uvlo_rise (stretch)
     - 1.35 to 1.55 V
   * - ovp
     - ovp
     - ovp
     - at most 3.6 V
   * - ctrl and the whole regulator
     - coldstart
     - function, handoff
     - 1.14 to 1.26 V, at most 10 mV
   * - ldo and the whole regulator
     - loop
     - phase_margin and follower_margin, at 1 and 200 uA with ESR 10 mOhm and 0.5 Ohm
     - at least 45 and 30 deg
   * - ldo and the whole regulator
     - startup
     - startup, VIN ramped from zero to 3.3 V in 1 ms, at ss_bcs_passives and ff_wcs_passives only
     - at most 3 ms
   * - ldo and the whole regulator
     - startup_load
     - startup_full_load, VOUT 7 ms after a ramp from zero to the corner's VIN in 1 ms with 200 uA drawn from the start
     - 1.14 to 1.26 V

Note that ref_tc sweeps the temperature from 0 to 70 C itself and line sweeps VIN from 1.6 to 3.3 V itself, so for these benches a corner sets the process, the passives and the other of the two.

Running the crossings
---------------------

From a clean build, run:

.. code-block:: sh

   make netlists layout
   make crossings

The target depends on both, so ``make crossings`` alone works too. It runs every bench at every crossing corner on six cores, prints each run's figures and then each row's verdict, and leaves ``table.md``, ``values.csv`` and every run's deck and log in ``build/signoff/crossings/spec``. It fails when a simulation gives no value. A missed row is reported in the summary at the end. The other benches took about 160 s together, the loop bench's 20 runs took 4 min 44 s on six cores and the start-up bench's two runs about 70 s on two (2026-12-26). The whole target has not been timed since the loop bench joined it.

First run (before the matched reference)
----------------------------------------

The figures below are from ``make crossings`` on a clean build of commit 946365c, run on 2026-12-23 with ngspice 45. The leaves are schematics with estimated wire loads, and the multiplexer is its drawn layout with extracted capacitance. The reference, the UVLO and the OVP are being redesigned, so the run will be repeated on the final design.

.. list-table::
   :header-rows: 1
   :widths: 26 14 12 12 12 12 12

   * - Figure
     - Limit
     - slow_hot
     - fast_cold
     - fast_hot_low
     - ss_bcs_passives
     - ff_wcs_passives
   * - Bias current after a 10 ms ramp (nA)
     - at least 1
     - 9.30
     - 10.64
     - 15.74
     - 12.34
     - 7.40
   * - Reference drift (ppm/C)
     - at most 50
     - 17.5
     - 77.2 (missed)
     - 83.3 (missed)
     - 10.7
     - 155.7 (missed)
   * - Multiplexer drop at VIN 1.6 and 3.3 V (mV)
     - at most 3
     - 1.058
     - 0.577
     - 0.754
     - 0.919
     - 0.654
   * - Line regulation (mV)
     - at most 12
     - 2.63
     - 2.88
     - 2.58
     - 2.54
     - 2.76
   * - UVLO rising threshold (V)
     - 1.35 to 1.55
     - 1.465
     - 1.456
     - 1.463
     - 1.467
     - 1.458
   * - UVLO falling threshold (V)
     - none
     - 1.345
     - 1.341
     - 1.350
     - 1.352
     - 1.337
   * - Highest VIN with 1 mA forced (V)
     - at most 3.6
     - 3.559
     - 3.517
     - 3.524
     - 3.541
     - 3.549
   * - Vout after a cold start (V)
     - 1.14 to 1.26
     - 1.2029
     - no value
     - 1.2044
     - 1.2086
     - 1.1969
   * - vsw minus Vout after the cold start (mV)
     - at most 10
     - 0.529
     - no value
     - 0.652
     - 0.678
     - 0.298

The multiplexer drop is the same at both VIN values to within 0.1 uV, because the VIN switch is off. Every bench that checks its own state (line and ovp) reported the handed-off state at every corner.

Run with the drawn core
-----------------------

The figures below are from ``make crossings`` run on 2026-12-23 with ngspice 45 on the sources of the release that added this section. The leaves are schematics with estimated wire loads; the reference and the multiplexer are their drawn layouts with extracted capacitance, with the matched reference, the UVLO's reference-valid qualifier and the simulator options of the sign-off (gmin 1e-15 S, 1 fF floor on every node). ref_tc now finds one operating point a temperature; in this run's first attempt the DC temperature sweep gave 10 mV at 0 C at slow_hot (see Failures).

.. list-table::
   :header-rows: 1
   :widths: 26 14 12 12 12 12 12

   * - Figure
     - Limit
     - slow_hot
     - fast_cold
     - fast_hot_low
     - ss_bcs_passives
     - ff_wcs_passives
   * - Bias current after a 10 ms ramp (nA)
     - at least 1
     - 9.30
     - 10.64
     - 15.74
     - 12.34
     - 7.40
   * - Reference drift (ppm/C)
     - at most 50
     - 11.2
     - 60.0 (missed)
     - 63.9 (missed)
     - 37.9
     - 79.9 (missed)
   * - Multiplexer drop at VIN 1.6 and 3.3 V (mV)
     - at most 3
     - 1.058
     - 0.577
     - 0.754
     - 0.919
     - 0.654
   * - Line regulation (mV)
     - at most 12
     - 2.32
     - 2.56
     - 2.40
     - 2.25
     - 2.45
   * - UVLO rising threshold (V)
     - 1.35 to 1.55
     - 1.469
     - 1.453
     - 1.458
     - 1.471
     - 1.454
   * - UVLO falling threshold (V)
     - none
     - 1.349
     - 1.338
     - 1.345
     - 1.355
     - 1.334
   * - Highest VIN with 1 mA forced in (V)
     - at most 3.6
     - 3.564
     - 3.507
     - 3.510
     - 3.547
     - 3.535
   * - VIN ripple of the OVP clamp (mV)
     - at most 20 (own row ovp_ripple, open)
     - 737
     - 671
     - 544
     - 566
     - 913
   * - Vout after the cold start (V)
     - 1.14 to 1.26
     - 1.2062
     - 1.1981
     - 1.2006
     - 1.2119
     - 1.1937
   * - vsw minus Vout after the cold start (mV)
     - at most 10
     - 0.587
     - 0.489
     - 0.722
     - 0.771
     - 0.343
   * - Lowest VIN with uvlo_ok high on the cold-start ramp (V)
     - at least 1.35 (own row uvlo_early)
     - 1.600
     - 1.804
     - 1.545
     - 1.606
     - 1.716

Every run gave its figures, and the cold start at fast_cold, which stopped the simulator in the first run, runs through. The rows missed are ref_drift at the three corners with ff transistors (a stretch row that the sign-off judges at tt only) and ovp_ripple, which is open at every corner. The ref_drift misses stay listed under ``crossings`` in ``signoff/pending``.

Run with the denser reference
-----------------------------

The figures below are from ``signoff sim signoff/crossings/orasis.toml`` runs of 2026-12-24 under the solver practice of that day (abstol 1e-15 A, chgtol 1e-18 C, a step limit of a ten-thousandth of the stop time, ngspice's Sparse solver; they were not rerun with the present KLU solver and two-thousandth step limit), with the reference and the multiplexer as their drawn layouts with extracted capacitance and the reference's PTAT diodes made denser (nine units in series, 13 follower units, 12 in cell 3).

.. list-table::
   :header-rows: 1
   :widths: 26 14 12 12 12 12 12

   * - Figure
     - Limit
     - slow_hot
     - fast_cold
     - fast_hot_low
     - ss_bcs_passives
     - ff_wcs_passives
   * - ref_drift (ppm/C)
     - at most 50
     - 22.9
     - 19.8
     - 22.5
     - 23.3
     - 21.6
   * - iref_startup (nA)
     - at least 1
     - 9.30
     - 10.64
     - 15.74
     - 12.34
     - 7.40
   * - mux_drop (mV)
     - at most 3
     - 1.058
     - 0.577
     - 0.754
     - 0.919
     - 0.654
   * - uvlo_rise (V)
     - 1.35 to 1.55
     - 1.465
     - 1.452
     - 1.453
     - 1.470
     - 1.450
   * - ovp (V)
     - at most 3.6
     - 3.554
     - 3.503
     - 3.497
     - 3.545
     - 3.524
   * - function (V)
     - 1.14 to 1.26
     - 1.2029
     - 1.1970
     - 1.1960
     - 1.2113
     - 1.1902
   * - handoff (mV)
     - at most 10
     - 0.589
     - 0.490
     - 0.727
     - 0.771
     - 0.345
   * - line (mV)
     - at most 12
     - 2.42
     - no value
     - 2.59
     - not run
     - not run

Every row that got a value is met, and ovp_ripple stays open (537 to 904 mV). The line bench gives no value at fast_cold. Its DC sweep fails Newton's method, gmin stepping and source stepping at most points, and ngspice falls back to a transient operating point each time. Two of these stop with "timestep too small" (at VIN 2.4 and 3.3 V, naming an npn13G2 of the reference), which voids the sweep. The previous reference stops in the same way at 3.05 and 3.3 V. The fallback writes no waveform, so the node that flips was not found. The same sweep gives no value at tt in the sign-off (Design failures, Denser cells under the present solver practice), so it was not run at the two corners that start from 2.5 V.

Loop at the crossing corners
----------------------------

The loop bench joined the crossing runs after its margin at 1 uA was found to fall to 38.8 deg with fast transistors at 0 C (Design failures, Light-load margin lost with fast transistors at 0 C). The figures below are of the cells of this release, with the 23 pF integrator and the weak reset of the saturation detector, from ``signoff sim signoff/crossings/orasis.toml loop`` (2026-12-26, extracted core, the present solver practice with Sparse for the loop bench). Each is the least over ESR 10 mOhm and 0.5 Ohm, which move the margin by 0.4 deg at most.

.. list-table::
   :header-rows: 1
   :widths: 26 14 12 12 12 12 12

   * - Figure
     - Limit
     - slow_hot
     - fast_cold
     - fast_hot_low
     - ss_bcs_passives
     - ff_wcs_passives
   * - phase_margin, 1 uA (deg)
     - at least 45
     - 65.5
     - 62.4
     - 63.4
     - 55.9
     - 70.5
   * - phase_margin, 200 uA (deg)
     - at least 45
     - 78.6
     - 76.5
     - 74.9
     - 69.0
     - 80.7
   * - follower_margin, 1 uA (deg)
     - at least 30
     - 67.3
     - 72.7
     - 71.9
     - 68.7
     - 65.2

Every row is met. At 200 uA the follower loop's gain stays below unity at slow_hot and fast_hot_low (the bench prints 180 deg), and elsewhere it keeps 85.9 deg or more.

Start-up where the passives cross the transistors
-------------------------------------------------

After the supply ramp, VOUT approaches its final value as fast as the error amplifier's integrator lets the follower's gate rise, and that integrator's unity-gain frequency is set by the rhigh degeneration and the MIM capacitor against the pair's transconductance. The start-up row therefore runs at the two corners that swap the passives against the transistors, with VIN ramped from zero to 3.3 V as in the sign-off row. The figures are from ``signoff sim signoff/crossings/orasis.toml startup --corner ss_bcs_passives,ff_wcs_passives --at vdd=3.3`` (2026-12-26, extracted core), on the cells of this release with the 23 pF integrator and the weak reset of the saturation detector.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Limit
     - ss_bcs_passives
     - ff_wcs_passives
   * - startup (ms)
     - at most 3
     - 1.18
     - 2.65
   * - VOUT at 6 ms (V)
     -
     - 1.2132
     - 1.1934

The row is met at both corners. ff_wcs_passives is the slower of the two, because the worst-case rhigh (a quarter more sheet resistance) and MIM (a tenth more capacitance) both slow the integrator there (Design failures, Start-up too slow with fast transistors and worst-case passives).

Start-up into the full load
---------------------------

A cold start with the full 200 uA drawn from the start is the hardest case for the saturation detector, because the pass gate then sits close to where the detector trips (Design failures, Cold start into the full load stalled at slow, 1.6 V). The bench startup_load ramps VIN from zero to the corner's VIN in 1 ms and reads VOUT at 8 ms. The figures are from ``signoff sim signoff/crossings/orasis.toml startup_load`` at the five corners (2026-12-26, extracted core, same cells as above).

.. list-table::
   :header-rows: 1
   :widths: 26 14 12 12 12 12 12

   * - Figure
     - Limit
     - slow_hot
     - fast_cold
     - fast_hot_low
     - ss_bcs_passives
     - ff_wcs_passives
   * - startup_full_load (V)
     - 1.14 to 1.26
     - 1.2030
     - 1.1970
     - 1.1962
     - 1.2113
     - 1.1913
   * - Time to within 2% of that VOUT (ms)
     -
     - 3.09
     - 1.49
     - 2.01
     - 1.42
     - 2.82

The row is met at every corner.

Failures
--------

Reference drift at fast MOS
~~~~~~~~~~~~~~~~~~~~~~~~~~~

ref_drift is missed at every corner with ff transistors. In the first run: 77.2 and 83.3 ppm/C with bcs passives and 155.7 ppm/C with wcs passives, against 10.7 and 17.5 ppm/C at the ss corners. From 0 to 70 C the divider tap falls by 67.5 mV at both ff_wcs_passives and ss_bcs_passives, but the three PTAT cells above it add 74.0 mV at ff against 67.4 mV at ss, and their gain grows with temperature at ff. vref rises by 1.2 mV from 0 to 40 C and by 5.3 mV from 40 to 70 C there. The PTAT gain of the cells therefore depends on the MOS corner, and the balance holds only near tt and ss. The sign-off's own fast corner gives the same 77.2 ppm/C as fast_cold, because ref_tc sweeps its own temperature. The sign-off does not show it, because the row runs at tt alone. The row is a stretch goal. The matched reference of the drawn core narrows the miss to 60.0, 63.9 and 79.9 ppm/C at the same three corners. The cause is the PTAT cells' diodes: at ff and 70 C they keep only 78 to 108 mV between drain and source, below 4 kT/q, so they need more gate voltage than a saturated device and the cells add more than a PTAT voltage at the hot end. Denser diodes mend it. With nine diode units in series and 13 follower units in each cell (12 in cell 3), the extracted reference reads 19.8 to 23.3 ppm/C at the five crossing corners. The three attempts that first tried this cell were dropped because the whole regulator's slow transients stopped in the reference's npn13G2, and under the present solver practice those transients run through, so the cell is kept (Design failures, Reference drift at fast MOS and the sections after it).

Cold start stops at fast_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first run (it runs through with the drawn core and the present options). At fast_cold, ngspice stops the coldstart transient with "timestep too small" in the npn13G2 (VBIC) of the reference at 0.451 ms. At that point VIN is 1.49 V, ready_n is still high and vref is rising through 0.64 V. The rows function and handoff get no value at this corner, so ``make crossings`` fails. With half the step limit (``--at step_scale=0.5``, the knob of the robustness reruns) the same corner completes with Vout at 1.2006 V and vsw 0.418 mV above it. This is a convergence failure of the kind that already leaves one_handoff and short_recovery open, not a failed start.

The same run shows uvlo_ok high from VIN 0.99 V, while vref was still at 0.15 V and the reference had not started. This is not a crossing effect. At tt and at slow_hot, uvlo_ok also rises near VIN 1.0 V before the reference starts, falls again when vref arrives (at VIN 1.36 V and 1.05 V), and rises again later in the 1 ms ramp (at VIN 1.69 V and 1.59 V). ready_n stays high until the hand-off at 2.1 ms (tt) and 3.2 ms (slow_hot), long after this pulse, so the multiplexer is not handed off early.

DC temperature sweep found a false low state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the run with the drawn core, ref_tc at slow_hot first read 15280 ppm/C: ngspice's DC temperature sweep put vref at 10 mV at 0 C, then 0.39, 0.48 and 0.56 V at 5, 10 and 15 C, and 0.600 to 0.605 V from 20 C up. An operating point of the same deck at 0 C gives 0.603 V, also from nodesets near zero, and a 5 ms transient from it with a 1 nA kick into the reference stays at 0.603 V, so the low points were the sweep's solution path and not a state of the circuit. The bench now finds one operating point at each temperature; at tt it reads 11.00 ppm/C against 11.03 ppm/C from the sweep.
