# lapwing-cells

lapwing-cells is a Python library of layout primitives for low-leakage SRAM, and the blocks that we build from
it, on SKY130 (nfet_01v8 and pfet_01v8 at 1.8 V) and IHP SG13G2 (sg13_lv_nmos and sg13_lv_pmos at 1.2 V). One
source draws, netlists and simulates every block on both kits. So far the library holds the SKY130 6T bitcell
`lw_bitcell` with its schematic, the `hold` and `readwrite` benches, the static stability report and the SKY130
device drawer. Everything else in the plan is listed as open in `signoff/pending`.

## The bitcell

`lw_bitcell` is a classic 6T cell drawn in the kit's ordinary logic rules. Two cross-coupled inverters hold
the bit on Q and QB, and two access devices connect them to the bitlines while the word line is high. The
cell carries a substrate tap row on its bottom edge and an n-well tap row on its top edge, so mirrored
neighbours share both and an array needs no strap column. `doc/bitcell.rst` describes the floorplan and the
benches, and `doc/stability_sky130.rst` gives every static figure at every corner.

| port | layer | use |
|---|---|---|
| BL, BLB | met2 | bitlines, vertical |
| WL | li1 over the poly word line | word line |
| Q, QB | li1 | storage nodes, labelled so that benches can force and probe them |
| VDD | met1 rail on the top edge | supply and n-well tie |
| VSS | met1 rail on the bottom edge | ground and substrate tie |

Device sizes come from `lapwing/sizing/points_sky130.py`. The SKY130 sizes are PD 0.84/0.15, PU 0.42/0.15 and
PG 0.42/0.15 (W/L in um).

## Getting started

On a fresh machine with the tools below, two commands set everything up:

```
make
make test
```

`make` creates the virtual environment `.venv`, installs the package and its Python requirements into it
(KLayout's Python module, Jinja2, NumPy, SciPy, Matplotlib and pytest, from `pyproject.toml`), and draws every
layout and renders every schematic, as `build/gds/<kit>/<cell>.gds` and `build/spice/<kit>/<cell>.spice`.
`make test` runs the tests. `make signoff` then runs `signoff run` on every configuration, `make report`
writes the stability report from that run, and `.ci/run` does all of this but the report as CI does, with
the Debian packages that it needs.

## Tools

The flow needs ngspice, Magic, netgen and the SKY130 kit under `PDK_ROOT`, and the `signoff` command, which
is the project's sign-off. We configure signoff in `signoff/` and never wrap, copy or re-test what it checks.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`, each row with its reason. That list also holds every cell, bench, study and
fault of the plan that is not built yet, so no release is cut while it holds a row.

## Source tree

| path | contents |
|---|---|
| `lapwing/kits/` | the `Kit` class and `sky130.py`: layers, rule values, device names |
| `lapwing/devices/` | the SKY130 MOS drawer and its contact stacks |
| `lapwing/cells/` | `bitcell.py` |
| `lapwing/netlist/` | Jinja2 templates of the schematics and their renderer |
| `lapwing/measure/` | butterfly SNM, write trip and standby leakage from the benches' exported data |
| `lapwing/sizing/` | device sizes of each kit |
| `lapwing/views/` | the stability report's generator |
| `benches/` | the ngspice decks that signoff runs, with their post scripts |
| `signoff/` | the configuration, the locked specification and `pending` |
| `tests/` | pytest; `tests/cases/` for inputs we write, `tests/faults/` for planted faults |
| `doc/` | design notes, the design review table, the generated stability report and the CI time budget |

GDS, extracted netlists and waveforms stay in `build/` and are never committed.
