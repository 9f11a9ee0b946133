# lapwing-cells

lapwing-cells is a Python library of layout primitives for low-leakage SRAM, and the blocks that we build from
it, on SKY130 (nfet_01v8 and pfet_01v8 at 1.8 V) and IHP SG13G2 (sg13_lv_nmos and sg13_lv_pmos at 1.2 V). One
source draws, netlists and simulates every block on both kits. So far the library holds the 6T bitcell
`lw_bitcell` on both kits with its schematic, the `hold` and `readwrite` benches, the `dnm` bench with the
cell's dynamic noise margin in retention and Kendall's tau over twelve sized variants, one stability report
for each kit, the SKY130 device drawer, the adapter for the SG13G2 PCells, our own checks of two SG13G2 layout rules,
the analog primitives (matched and cross-coupled pairs, current mirrors, tap and guard rings) with four
signed-off instances and their offset and mirror benches (`doc/primitives.rst`), the column periphery
(`lw_precharge` and `lw_write_driver`, pitch-matched to the bitcell) with the `column` bench on the extracted
cells (`doc/periphery.rst`), and
the NSGA-II sizing study that chose the cell's device sizes on each kit, with the evaluator that simulates
a population of sizings at every corner.
Everything else in the plan is listed as open in `signoff/pending`.

## The bitcell

`lw_bitcell` is a classic 6T cell drawn in the kit's ordinary logic rules. Two cross-coupled inverters hold
the bit on Q and QB, and two access devices connect them to the bitlines while the word line is high. The
cell carries a substrate tap row on its bottom edge and an n-well tap row on its top edge, so mirrored
neighbours share both and an array needs no strap column. One generator draws it on both kits from the
kit's own devices. `doc/bitcell.rst` describes the floorplan and the benches. The stability reports,
`doc/stability_sky130.rst` and `doc/stability_ihp.rst`, give every static figure at every corner, and the
dynamic part, the energy of the least noise pulse that flips the cell at 0.6 V for rectangular, triangular
and double exponential pulses.

| port | SKY130 layer | SG13G2 layer | use |
|---|---|---|---|
| BL, BLB | met2 | Metal3 | bitlines, vertical |
| WL | met1 strap across the cell | Metal2 strap across the cell | word line, strapped to the poly at both side contacts |
| Q, QB | li1 | Metal1 | storage nodes, labelled so that benches can force and probe them |
| VDD | met1 rail on the top edge | Metal2 rail on the top edge | supply and n-well tie |
| VSS | met1 rail on the bottom edge | Metal2 rail on the bottom edge | ground and substrate tie |

Device sizes come from `lapwing/sizing/points_sky130.py` and `lapwing/sizing/points_ihp.py`, which the sizing
study generates (W/L in um).

| device | SKY130 | SG13G2 |
|---|---|---|
| PD | 0.92/0.17 | 0.30/0.13 |
| PU | 0.42/0.30 | 0.15/0.13 |
| PG | 0.44/0.175 | 0.15/0.13 |
| pitch | 1.82 um by 4.18 um | 2.20 um by 3.525 um |
| bounding box | 12.26 um2 | 12.20 um2 |

The chosen point is the Pareto member with the least standby leakage among those that clear every limit and
the area row by 20%. On SKY130 that is trial 305, whose longer devices leak 0.077 pA at 0.6 V, tt, in the
study, where the starting point leaks 3.92 pA. On SG13G2 the starting point already leaks least.
`doc/sizing.rst` gives both Pareto sets.

## The DNM family

To see whether the three pulse shapes rank cells alike, we draw twelve sized variants of the cell,
`lw_bitcell_v01` to `lw_bitcell_v12`, each listed as a cell of both configurations so that signoff checks
their DRC and LVS and extracts them. `lapwing/sizing/family.py` picks them from the kit's Pareto set: the
chosen point, and 11 more at evenly spaced ranks of standby leakage over the other members, from the least to
the greatest, numbered in order of leakage. The `dnm` bench runs the same search on each variant's schematic
netlist, split over as many ngspice processes as it may use cores, and prints Kendall's tau (tau-b, which
counts ties) of the triangular and exponential DNM against the rectangular one. Every variant's failed checks
count in `check_failures`. The variants stop their search at a bracket ratio of 1.005, 12 bisections, where the
signed-off cell goes on to 1.001, 14 bisections.

Two characterisation runs are not part of CI. They read the models and the extracted cell of the last
`signoff run`, so run `make signoff` first. `make tau-extracted` runs the family's search on the
variants' extracted netlists from `signoff extract`, into `build/tau-extracted/<kit>/`, and `make dnm-beyond`
runs the extracted cell's search on a grid whose top peak is twice VDD, into `build/dnm-beyond/<kit>/`.
`make report` then writes both stability reports from the signoff runs and these two runs.

## Sizing

`make sizing` runs the sizing study on both kits and writes the two modules again (`make -j2 sizing` runs the
kits at once; the run that wrote the committed modules took 39 minutes on 7 cores). Optuna's NSGA-II sampler, with a fixed seed and a population
and generation count, sizes PD, PU and PG on the kit's grid. It trades standby leakage at 0.6 V and the drawn
cell area against the worst-corner hold SNM, read SNM and write margin, with every static row of the
specification as a constraint. Each module lists the Pareto set, with the read SNM of every point with PD
halved, and the chosen point, the least standby leakage among the cells whose worst-corner figures and
bounding box clear their limits by 20%. `python3 -m lapwing.sizing choose KIT` applies that rule to a
committed module's Pareto set and rewrites the module, as it did for both committed modules.
`make sizing-short` runs a short form of the study (4 candidates, 2 generations) twice under `build/` and fails
unless both runs write the same modules, and CI runs it. The committed SG13G2 module was written before the
generator kept Metal1's wide-line space of 0.22 um between storage straps wider than 0.3 um, so 107 of its 362
members, the chosen point not among them, are now drawn 10 nm wider than the areas it lists. The word-line
strap left every member's pitch and bounding box as the modules list them. `make report-sizing` writes `doc/sizing.rst` from the
two modules and the last signoff runs.

## Getting started

On a fresh machine with the tools below, two commands set everything up:

```
make
make test
```

`make` creates the virtual environment `.venv`, installs the package and its Python requirements into it
(KLayout's Python module, Jinja2, NumPy, SciPy and Optuna from `requirements.txt`, Matplotlib and pytest
from `pyproject.toml`), and draws every layout and renders every schematic, as `build/gds/<kit>/<cell>.gds`
and `build/spice/<kit>/<cell>.spice`.
`make test` runs the tests and `make rules` our own SG13G2 rule checks on every SG13G2 layout
(`doc/rules.rst`). `make signoff` then runs `signoff run` on both configurations, `make report` writes the
stability reports from those runs and the two characterisation runs above, and `.ci/run` does all of this but
the characterisation and the reports as CI does, with the Debian
packages that it needs. `make pictures` renders the primitives' layouts into `doc/primitives/` and the
column's cells into `doc/periphery/`. `make periphery-sweep` draws, extracts and runs the periphery at five
width scales at the corners where each is tightest, `make column-slope` checks the column's split slope
against the cell's read current over the bitline's capacitance, and `make report-periphery` writes the tables
of `doc/periphery.rst` from those runs and the last signoff runs. `make column-decks` types out the column
bench's decks, which are committed.
`make bench-sizing` times the sizing evaluator (`doc/performance.rst`) and is not part
of CI.

## Tools

The flow needs ngspice, Magic, netgen, and the SKY130 and IHP SG13G2 kits under `PDK_ROOT`, and the
`signoff` command, which is the project's sign-off. The SG13G2 devices come from the kit's own PCell library,
which loads into KLayout's Python module from the kit's `libs.tech/klayout/python` folder. That library asks
for the Python package psutil only for a conditional compilation that its transistors do not use, so we do not
install it and drop its warning. We configure signoff in `signoff/` and never wrap, copy or re-test what it checks.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`, each row with its reason. That list also holds every cell, bench, study and
fault of the plan that is not built yet, so no release is cut while it holds a row.

## Source tree

| path | contents |
|---|---|
| `lapwing/kits/` | the `Kit` class, `sky130.py` and `ihp.py`: layers, rule values, device names |
| `lapwing/devices/` | the SKY130 MOS drawer, the SG13G2 PCell adapter, and each kit's contacts and taps |
| `lapwing/primitives/` | the matched and cross-coupled pairs, the current mirror, their shared row of fingers and its orders, and the tap and guard rings |
| `lapwing/cells/` | `bitcell.py`, `analog.py` with the signed-off instances of the primitives inside their rings, and the column's `precharge.py` and `write_driver.py` with their sizes |
| `lapwing/netlist/` | Jinja2 templates of the schematics and bench decks, their renderer, and the opening of a cell's storage loop |
| `lapwing/measure/` | butterfly SNM, write trip, standby leakage, the DNM search's tables from the benches' exported data, Kendall's tau, the column's writes, precharge and splits, and the worst-corner picker |
| `lapwing/sim/` | batch ngspice runs, one process per deck, each in its own run folder, the DNM search of a set of cells, and the characterisation runs outside CI: the DNM family extracted and beyond the grid, the periphery size sweep and the column split-slope check |
| `lapwing/sizing/` | the generated sizing modules of each kit, the sizing study, its chosen-point rule, the DNM family's rule, and the evaluator of a population of sizings |
| `lapwing/views/` | the generators of the stability, sizing and periphery reports, and of the layout pictures |
| `benches/` | the ngspice decks that signoff runs, with their post scripts, the `dnm` command, and the script that types out the column's decks |
| `benchmarks/` | timing of the sizing evaluator, run by `make bench-sizing` |
| `rules/` | our own KLayout checks of the SG13G2 rules LU.b and wide-metal spacing |
| `signoff/` | a configuration for each kit, the locked specifications and `pending` |
| `tests/` | pytest; `tests/cases/` for inputs we write, `tests/faults/` for planted faults |
| `doc/` | design notes, the design review table, the generated stability and sizing reports, the rule checks and the CI time budget |

GDS, extracted netlists and waveforms stay in `build/` and are never committed.
