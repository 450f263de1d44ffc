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

RESULTS_TABLE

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
