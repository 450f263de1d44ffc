Records from the transistors
============================

These figures are made by ``make records`` (configuration ``signoff/records/orasis.toml``), outside CI. They come from the schematic leaves with the reference and the supply multiplexer as their extracted layouts, handed off and steered as in the sign-off benches, in the run of 2026-12-23 on the sources of the release that added this page. Each bench checks its state and ends with a release transient; every run passed both.

Supply rejection
----------------

PSRR is the ratio of the VIN ripple to the VOUT ripple from ``.ac`` (benches/psrr.sp), with 1 uF and 0.1 Ohm ESR at the corner's VIN.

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

Output noise
------------

ngspice's devices make no noise in a transient, so the output noise is an estimate from ``.noise`` at VOUT with 10 uA (benches/noise.sp). The largest contributions at tt come from the error amplifier's tail devices, its degeneration resistor and the bias cell.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Integrated, 10 Hz to 100 kHz
     - 150 uV rms
     - 130 uV rms
     - 173 uV rms
   * - Spot density at 1 kHz
     - 2.45 uV/sqrt(Hz)
     - 1.97 uV/sqrt(Hz)
     - 2.98 uV/sqrt(Hz)

Cold-start inrush
-----------------

The largest current drawn from the source during the cold start of benches/inrush.sp (VIN ramped from zero to the corner's VIN in 1 ms through 10 Ohm, 1 uF and 120 kOhm on VOUT).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Peak input current
     - 3.83 mA
     - 1.57 mA
     - 3.83 mA
   * - Time of the peak
     - 0.85 ms
     - 1.06 ms
     - 0.62 ms
