Datasheet plots
===============

The datasheet's curves are simulated from the transistors, with the reference and the supply multiplexer as their extracted layouts (the extracted core, as in the sign-off). Run them and draw the pictures with:

.. code-block:: sh

   make plots

The target took 5 min 24 s on three cores, gnuplot's installation included (2026-12-26), and installs gnuplot from Debian's package gnuplot-nox if it is missing.

How the plots are made
----------------------

``scripts/plots.tcl`` runs each curve as one ``signoff sim signoff/orasis.toml BENCH --corner C --samples 0 --at plot_save=1 --at vdd=V --at temp=T`` into ``build/plots/NAME/``, three at a time. VIN and the temperature are set to the corner's own, so that a row with another supply or temperature adds no second run. With ``plot_save=1`` the bench writes its waveform with ``wrdata`` into its run folder; with the default of 0 it runs exactly as in the sign-off. Before any data is written, every run must have ended, printed its summary line without an ngspice error, passed its own state check where the bench has one, and simulated the extracted vref and supply_mux. The script then writes ``build/plots/NAME.dat``.

``scripts/plots.gp`` draws ``build/plots/plot_*.png``, and make copies them into ``doc/`` only after gnuplot has drawn every one. A missing or empty data file, a stopped simulation or a gnuplot error stops make with a message.

.. list-table::
   :header-rows: 1

   * - Picture
     - Data files
     - Bench and conditions
   * - plot_coldstart.png
     - coldstart_tt
     - coldstart.sp at tt, VIN 0 to 2.5 V in 1 ms through 10 Ohm, 120 kOhm load
   * - plot_vout_vin.png
     - vout_tt, vout_slow, vout_fast
     - vout.sp after its cold start, 10 uA, VIN held 4 ms at 1.6 V and swept up to 3.3 V at 0.05 V/ms
   * - plot_load_step.png
     - load_step_tt
     - load_step.sp at tt, 1 to 200 uA at 0.3 ms in 1 us, back to 1 uA at 4.3 ms
   * - plot_loop.png
     - loop_tt_10u, loop_tt_200u
     - loop.sp at tt, broken at the pass gate (Tian's method), 10 and 200 uA, ESR 0.1 Ohm

A data file begins with comment lines: the command and the date of its run, ``# corner:`` with the corner's conditions, ``# curve:`` with the key's label where a picture has several curves, and the column names as ngspice wrote them. The columns are in the simulator's units (s, V, A, Hz, dB, deg).

The quasi-static sweep reads above the DC solution in proportion to its slew, by about 2.6 mV per V/ms at tt. At 0.05 V/ms the curve at tt lies 0.10 to 0.16 mV above the line bench's DC sweep, against 1.2 mV for the sign-off's 3 ms sweep. The first 0.1 V of each curve is partly this offset building up.

Adding a plot
-------------

To add a plot from data made elsewhere, such as the model's efficiency against load and its slow-ramp start-up (``build/plots/efficiency.dat`` and ``build/plots/slow_ramp.dat``), write the data file with the same comment lines and add a block to ``scripts/plots.gp`` that sets ``files`` to its data names, expands ``@start`` and draws into ``picture("NAME")``. ``scripts/plots.tcl`` replaces only its own data files and leaves others in ``build/plots``.
