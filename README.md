# ORASIS

ORASIS is a nanopower 1.2 V linear regulator hard macro on IHP SG13G2 for the always-on domain of a harvester-powered microcontroller. It takes 1.6 to 3.3 V from a supercapacitor and delivers 0 to 200 uA into an external 1 uF capacitor, drawing about 0.5 uA itself. Its reference starts from VIN and is then moved onto the regulated output (cold-start bandgap supply switching), so that in steady state it runs from a quiet rail.

This release is the first complete regulator: every block is a transistor-level schematic, the logic is transistor level too, and every row of the specification has its bench. It works at the typical corner and at both extremes; the open items are listed below and in `signoff/pending`.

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

Every figure is from the schematic (transistor level, estimated wire loads, no layout), from the sign-off run inside `.ci/run`, run on a fresh clone on 2026-12-23 (`signoff run signoff/orasis.toml`, fixed seeds). No figure comes from a model or an extracted layout yet. Worst is the worst value over the corners the row runs at: tt (2.5 V, 27 C), slow (ss, 1.6 V, 0 C, wcs passives) and fast (ff, 3.3 V, 70 C, bcs passives).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_typical: Vout after a cold start | 1.14 to 1.26 V | 1.201 V | tt | met |
| handoff_typical: vsw minus Vout after the cold start | at most 10 mV | 0.435 mV | tt | met |
| function | 1.14 to 1.26 V | 1.207 V | fast | met |
| handoff | at most 10 mV | 0.669 mV | fast | met |
| quiescent: current from VIN at 3.3 V, no load | at most 1 uA | 0.527 uA | tt | met |
| vout_low, with mismatch (10 samples a corner) | at least 1.14 V | 1.155 V | tt | open: 4 slow samples voided |
| vout_high, with mismatch | at most 1.26 V | 1.277 V | tt, fast | open: missed |
| line: 1.6 to 3.3 V at 10 uA | at most 12 mV | 2.73 mV | tt | met |
| startup: ramp from zero to the corner's VIN in 1 ms | at most 3 ms | 2.68 ms | slow | met |
| startup_3v3: ramp from zero to 3.3 V in 1 ms | at most 3 ms | 1.94 ms | tt | met |
| load_step: 1 to 200 uA in 1 us | at most 80 mV | 30.5 mV | slow | met |
| phase_margin: 1 and 200 uA, ESR 10 mOhm and 0.5 Ohm | at least 45 deg | 57.4 deg | fast, 1 uA | open: slow, 200 uA not settled |
| ovp: 1 mA forced into VIN | at most 3.6 V | 3.581 V | slow | met |
| ref_drift (stretch): 0 to 70 C | at most 50 ppm/C | 13.1 ppm/C | tt | met |
| uvlo_rise (stretch) | 1.35 to 1.55 V | 1.468 V | slow | met |
| iref_startup: bias after a 10 ms ramp to vreg | at least 1 nA | 6.24 nA | slow | met |
| model_agreement | at most 10 mV | | | open: no model yet |
| handoff_slow_3v3 (own) | at most 10 mV | 0.344 mV | slow, 3.3 V | met |
| one_handoff (own): ready_n edges each way | at most 1 | | slow | open: simulator stop |
| short_recovery (own): after a 1 Ohm short | at most 3 ms | 4 ms (window) | fast 1.6 V | open |
| open_sense (own): cold start, VSENSE open | 1.14 to 1.26 V | 1.222 V | fast | met |
| release_step (own): step after a release and a wait of 5, 30 or 100 ms | at most 80 mV | 61.3 mV | slow, 5 ms | met |

The locked startup row runs its ramp to each corner's VIN, because the sign-off tool requires a bench to follow the corner's supply when the row gives no reason; the specification's ramp to 3.3 V at every corner is the project's own row startup_3v3.

That whole `.ci/run` took 84 s of wall time and 502 s of CPU time (user) on 8 cores. Its longest single simulation is the release step with a 100 ms wait, 23 s of CPU time at tt.

## Tools

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with the kit's OSDI models, xschem, tclsh and make. The regulator is signed off by `signoff`, the project's sign-off tool, which the project needs and does not contain. Only a run that ends in `SIGNOFF PASS` is signed off; this release ends in `SIGNOFF OPEN`, because the rows in `signoff/pending` are not met yet.

## Use

Run the cold start of the whole regulator at the typical corner, which prints its figures:

```
make coldstart
```

Run the tests of the benches' own measurements (known-answer stand-ins in `tests/cases`):

```
make test
```

`make signoff` runs the whole sign-off, and `.ci/run` does everything that CI does.
