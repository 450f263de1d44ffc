# ORASIS

ORASIS is a nanopower 1.2 V linear regulator hard macro on IHP SG13G2 for the always-on domain of a harvester-powered microcontroller. It takes 1.6 to 3.3 V from a supercapacitor and delivers 0 to 200 uA into an external 1 uF capacitor, drawing about 0.5 uA itself. Its reference starts from VIN and is then moved onto the regulated output (cold-start bandgap supply switching), so that in steady state it runs from a quiet rail.

This release is the complete regulator in transistors with its core drawn, its Verilog-A model and its datasheet. Every block is a transistor-level schematic, the logic is transistor level too, every row of the specification has its bench, and the reference and the supply multiplexer are drawn in layout, extracted and simulated in place of their schematics. A Verilog-A model of the whole regulator (`model/orasis.va`, Behavioural model in `doc/model.rst`) is fitted from block benches at each corner and held to the transistors in the sign-off. The datasheet, written as a user guide, is `doc/datasheet.rst`. It works at the typical corner and at both extremes; the open items are listed below and in `signoff/pending`.

## Block diagram

```
 VIN ─► [uvlo] ─ uvlo_ok ─┬─► [ctrl] ─ ready_n ─► [supply_mux] ◄─ VIN, VOUT
    │                     │      ▲                      │ vsw
    │                     ▼      │ ea_ok, ea_flag        ▼
    ├─► [ibias]         [ovp]    │                   [vref] ─ vref ─► ldo, uvlo, ovp
    │   bias to every   shunt    │
    │   block           on VIN   │
    └────────────────────────► [ldo] ─► VOUT ─ 1 uF
                                 ▲
                               VSENSE (tied to VOUT at the capacitor)
```

| Port | Direction | Range | Description |
|---|---|---|---|
| VIN | supply | 1.6 to 3.3 V, clamped below 3.6 V | Supercapacitor |
| VOUT | output | 1.2 V, 0 to 200 uA | Pass-device drain, to the 1 uF capacitor (ESR 10 mOhm to 0.5 Ohm) |
| VSENSE | input | 1.2 V | Regulation sense, tied to VOUT at the capacitor; 75 kOhm inside keeps VOUT regulated if it is left open |
| VSS | ground | | |

The leaves are xschem schematics in `cells/` (ibias, vref, supply_mux, ldo, uvlo, ovp, ctrl), each device with the reason for its size beside it; `cells/orasis.spice` is the hand-written top level. The bias reference runs from VIN, so the logic stays biased when a short on VOUT takes vsw to zero. The VOUT switch of the multiplexer has its n-well on vsw. Both are changes to the plan, and `doc/design_review.rst` gives the reasons.

## Results

The table below is of the earlier design (sign-off run of 2026-12-23 on commit acf03e1), before the fold sink, the follower damping, the qualified nob reset, the static bias start-up and the denser reference went in, and before the present solver practice. The present design has no sign-off run that passes. `.ci/run` on a fresh clone of commit 1862862 (2026-12-25, extracted core, an empty HOME) was green in 6,059 s on 8 cores, with SIGNOFF OPEN for orasis (spec 30 of 38 items, faults 3 of 5, every open item under `signoff/pending`) and SIGNOFF PASS for vref and supply_mux. vout_low, vout_high and startup_peak have no value in that run, because slow mismatch sample 1 fails: once vsw is on the 1.2 V rail with VIN near 3.3 V, the UVLO guard's mirror MG2 lacks headroom, so uvlo_ok falls and the reference is handed back and forth between VIN and VOUT. The bias string is not the cause (Design failures, Hand-off lost in slow mismatch sample 1). The faults ldo_divider_long and ldo_divider_short were not caught there, because the model fit of each faulty copy stopped at slow on a load step that fell into a start-up; with the fit's load step and regulator benches mended, the faulty copies' model VOUT at slow reads 1.1065 V (long) and 1.3534 V (short), against 1.1019 and 1.3476 V at tt (`signoff sim signoff/orasis.toml model_fit --corner slow,tt` on each faulty copy, 2026-12-26), so model_vout is missed at both corners. In the same run the other 29 vout samples read 1.18297 to 1.22554 V with start-up peaks of at most 1.2214 V, quiescent current reads 0.611 uA at tt, line 2.28 to 2.69 mV, one_handoff 1 edge, and the line-edge rows hold VOUT within 1.1674 to 1.2378 V. Since that run the EA's integrating capacitor CA1 has gone from 30 to 23 pF (commit 39a3f8c), so that the start-up meets 3 ms with fast transistors against worst-case passives (Design failures, Start-up too slow with fast transistors and worst-case passives), and the model fit's regulator and load-step benches now keep to the regulated state. With 23 pF a cold start at slow to 1.6 V with 200 uA drawn from the start stalled at 0.92 V, so the saturation detector's reset MA9 is now 0.5 um by 20 um in place of 1 um by 1 um and sinks at most 0.24 uA there instead of 4 uA (Design failures, Cold start into the full load stalled at slow, 1.6 V), and the own row startup_full_load holds VOUT 7 ms after such a start within 1.14 to 1.26 V. Neither change moves the DC figures above. These rows were rerun on the present cells with `signoff sim` (2026-12-26, extracted core): startup 1.41 to 1.73 ms at tt, slow and fast, and 1.18 and 2.65 ms at ss_bcs_passives and ff_wcs_passives (`signoff/crossings/orasis.toml`); startup_corner_vin at most 2.58 ms (slow); startup_full_load 1.1989 to 1.2048 V at tt, slow and fast and 1.1913 to 1.2113 V at the five crossing corners; and at slow short_recovery 1.60 ms (1.6 V), open_sense 1.2225 V, release_step at most 47.86 mV and line 2.28 mV; load_step 24.98 mV at slow; the loop broken at the pass gate keeps at least 63.85 deg at slow and 55.9 deg at the five crossing corners, and the follower loop at least 60.78 deg at slow; and the model fit (`make model_fit`) agrees with the transistors within 1.24 to 1.33 mV. At tt and fast the loop (at least 63.85 deg, and 62.37 deg with fast transistors at 0 C) and the 30 cold starts of startup_peak_cold at slow (peaks of at most 1.2222 V) were last run on the cells before the weaker MA9, in the CI run of 39a3f8c below. `.ci/run` on a fresh clone of commit 39a3f8c (2026-12-26, extracted core, an empty HOME) was green in 4,734 s on 8 cores and printed the same figures for the rows above that it runs (the crossing corners are outside CI): SIGNOFF OPEN for orasis (spec 30 of 38 items, the same eight open rows, each under `signoff/pending`; faults 5 of 5, the two divider faults now caught) and SIGNOFF PASS for vref and supply_mux. There the 29 vout samples that finish read 1.18338 to 1.22518 V with start-up peaks of at most 1.2222 V; slow sample 1 reached the sign-off's 30 minutes.

Every figure below, except in the rows startup, load_step, phase_margin, phase_margin_cold, startup_corner_vin and startup_full_load, is from the sign-off run of 2026-12-23 (`signoff run signoff/orasis.toml --release -j 6` on commit acf03e1, fixed seeds). Those six rows are of the present design, from `signoff sim signoff/orasis.toml` with the benches startup, startup_load, load_step and loop (2026-12-26, fixed seeds). In both, the leaves are transistor-level schematics with estimated wire loads, and the reference (vref) and the supply multiplexer are their extracted layouts with parasitic capacitance (the extracted core). No figure in the table comes from a model, except the rows model_agreement and model_vout, whose figures come from the model fitted in the same run (bench model_fit). Worst is the worst value over the corners the row runs at: tt (2.5 V, 27 C), slow (ss, 1.6 V, 0 C, wcs passives) and fast (ff, 3.3 V, 70 C, bcs passives). In the run of 2026-12-23, 25 of its 29 rows are met (two of them stretch rows), the lock passes, and four of the five planted faults are caught. The fifth, ldo_divider_short, is a listed miss: the faulty transistor sweep stops in the reference's npn13G2 at slow, so the model row gives no value there (see `signoff/pending`). `.ci/run` on a fresh clone of commit e9a60b9 (2026-12-24), with an empty HOME, printed the same figures, with the model refitted for its start-up (model_agreement 1.36, 1.14 and 1.32 mV; on the 1 ms ramp the model regulates at 1.96, 2.31 and 1.48 ms against the transistors' 2.11, 2.66 and 1.62 ms at tt, slow and fast), and passed: SIGNOFF OPEN for orasis (spec and faults open only under `signoff/pending`), SIGNOFF PASS for vref and supply_mux, make test 54 passed, 597 s of wall time on 8 cores.

The release bars were tried once, with `signoff run signoff/orasis.toml --release` on commit acf03e1 (2026-12-23, 12 min 45 s of wall time on 6 jobs). It ended in `SIGNOFF FAIL`: the four rows vout_high, ovp_ripple, ovp_margin and ovp_mismatch are open, and under the release bars an open row fails. This release is therefore not signed off.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_typical: Vout after a cold start | 1.14 to 1.26 V | 1.202 V | tt | met |
| handoff_typical: vsw minus Vout after the cold start | at most 10 mV | 0.499 mV | tt | met |
| function | 1.14 to 1.26 V | 1.206 V | slow | met |
| handoff | at most 10 mV | 0.740 mV | fast | met |
| quiescent: current from VIN at 3.3 V, no load | at most 1 uA | 0.544 uA | tt | met |
| vout_low, with mismatch (10 samples a corner) | at least 1.14 V | 1.186 V | tt, sample 10 | met |
| vout_high, with mismatch | at most 1.26 V | 1.596 V | slow, sample 4 | open: start-up wind-up, three recorded attempts broke other benches; the other 29 samples at most 1.219 V |
| line: 1.6 to 3.3 V at 10 uA | at most 12 mV | 2.41 mV | tt | met |
| startup: ramp from zero to 3.3 V in 1 ms | at most 3 ms | 1.73 ms | tt | met |
| load_step: 1 to 200 uA in 1 us | at most 80 mV | 25.0 mV | slow | met |
| phase_margin: 1 and 200 uA, ESR 10 mOhm and 0.5 Ohm, broken at the pass gate | at least 45 deg | 63.9 deg | slow, 1 uA, 10 mOhm | met |
| phase_margin_cold (own): the same with fast transistors at 0 C, VIN 1.6 and 3.3 V | at least 45 deg | 62.4 deg | ff, bcs, 0 C, 3.3 V, 1 uA, 10 mOhm | met |
| ovp: 1 mA forced into VIN | at most 3.6 V | 3.581 V | slow | met |
| ref_drift (stretch): 0 to 70 C | at most 50 ppm/C | 11.0 ppm/C | tt | met |
| uvlo_rise (stretch) | 1.35 to 1.55 V | 1.470 V | slow | met |
| iref_startup: bias after a 10 ms ramp to vreg | at least 1 nA | 6.24 nA | slow | met |
| model_agreement: model against transistors, Vin 1.6 to 3.3 V at 10 uA | at most 10 mV | 1.36 mV (model against extracted core) | tt | met |
| model_vout (own): the model's Vout at the corner's VIN and 10 uA | 1.14 to 1.26 V | 1.2065 V (model) | slow | met |
| startup_corner_vin (own): ramp to the corner's VIN in 1 ms | at most 3 ms | 2.58 ms | slow | met |
| startup_full_load (own): Vout 7 ms after a ramp to the corner's VIN in 1 ms, 200 uA from the start | 1.14 to 1.26 V | 1.2048 V | slow | met |
| handoff_slow_3v3 (own) | at most 10 mV | 0.407 mV | slow, 3.3 V | met |
| one_handoff (own): ready_n edges each way | at most 1 | 1 | slow | met |
| short_recovery (own): after a 1 Ohm short | at most 3 ms | 1.73 ms | slow, 1.6 V | met |
| open_sense (own): cold start, VSENSE open | 1.14 to 1.26 V | 1.219 V | slow | met |
| release_step (own): step after a release and a wait of 5, 30 or 100 ms | at most 80 mV | 61.4 mV | slow, 5 ms | met |
| uvlo_early (own): lowest VIN with uvlo_ok high on the cold-start ramp | at least 1.35 V | 1.60 V | slow | met |
| slow_ramp_vout (own): Vout 30 ms after a 100 ms ramp | 1.14 to 1.26 V | 1.206 V | slow | met |
| slow_ramp_handoff (own) | at most 10 mV | 0.739 mV | fast | met |
| ovp_ripple (own): VIN peak to peak over the last 1 ms of the OVP bench | at most 20 mV | 898 mV | slow | open: the clamp relaxes (three attempts recorded) |
| ovp_margin (own): clamp loop at 1 mA | at least 45 deg | | | open: no settled operating point |
| ovp_mismatch (own): ovp with 10 samples a corner | at most 3.6 V | 3.625 V | slow, sample 7 | open; slow sample 10 stops the simulator |

The drawn blocks are signed off on their own as well (`signoff/vref.toml`, `signoff/supply_mux.toml`): zero DRC errors, LVS clean, and one row each on the extracted layout (vref on vreg within 0.5775 to 0.6225 V with 30 samples; drop from VOUT to vsw at most 3 mV, 1.02 mV). Both end in SIGNOFF PASS. Their layouts are in `doc/layout_vref.png` and `doc/layout_supply_mux.png`.

The transistor records that CI does not make (PSRR, output noise and cold-start inrush, `make records`, or one at a time with `make psrr`, `make noise` and `make inrush`) are in `doc/records.rst`, and the records that use the fitted model (`make slow_ramp`, `make efficiency`, `make quiescent`) are in `doc/record_slow_ramp.rst`, `doc/record_efficiency.rst` and `doc/record_quiescent.rst`. The datasheet (`doc/datasheet.rst`) collects them with the electrical characteristics, and its plots are drawn by `make plots` (Datasheet plots, `doc/plots.rst`). `make robustness` reruns the transient benches with the step limit halved and with abstol a decade either way and writes the comparison (Robustness of the transient figures, `doc/robustness.rst`), and `make mismatch` runs the cold start with 100 samples at slow (Cold-start peak with mismatch, `doc/record_mismatch.rst`). `make mismatch` was made on commit af43b73 (100 of 100 samples ran, peaks 1.1895 to 1.2257 V), whose cells are those of this release, with KLU for the vout bench, which now takes Sparse. `make robustness` has not been made for the present practice: the record in `doc/robustness.rst` is of the earlier design and solver options, and `signoff/pending` says why.

## Tools

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with the kit's OSDI models, OpenVAF (it compiles the model), xschem, KLayout with its Python module (the layout scripts run in it), tclsh and make. `make plots` also needs gnuplot with the pngcairo terminal, and installs Debian's gnuplot-nox when it is missing. The regulator is signed off by `signoff`, the project's sign-off tool, which the project needs and does not contain. Only a run that ends in `SIGNOFF PASS` is signed off; this release ends in `SIGNOFF OPEN`, because the rows in `signoff/pending` are not met yet.

## Use

Run the cold start of the whole regulator at the typical corner, which prints its figures:

```
make coldstart
```

Run the tests of the benches' own measurements and of the model fit's arithmetic (known-answer stand-ins in `tests/cases`):

```
make test
```

`make layout` draws the core into `build/gds/` and `make extracted` extracts the reference (both are part of `make all`); `make pictures` redraws the layout PNGs. `make robustness`, `make mismatch` and `make crossings` make three records that CI does not run. `make model_fit` fits the model at the three corners and holds it to the transistors. `make signoff` runs the whole sign-off, and `.ci/run` does everything that CI does.
