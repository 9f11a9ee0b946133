"""The decks of the dnm bench: the closed cell's butterfly with the opened cell's levels, and the search."""

from lapwing.measure import dnm
from lapwing.netlist import render

CELL = "lw_bitcell"
OPENED_CELL = "lw_bitcell_open"
RESULTS = "dnm_results.txt"


def static_deck(header, cells, opened, cell=CELL, opened_cell=OPENED_CELL):
    return render("dnm_static.spice.j2", cell=cell, opened_cell=opened_cell, header=header, cells=cells,
                  opened=opened)


def search_deck(header, opened, vdd, state, grid, checks, opened_cell=OPENED_CELL, bisections=dnm.BISECTIONS,
                trtol=None):
    """The search of every shape in one control script, disturbing `state` (0 for Q low). grid and
    checks map each shape's name to its amplitudes and its sub-SNM amplitudes. trtol, where given, replaces
    ngspice's truncation tolerance."""
    return render("dnm_search.spice.j2", opened_cell=opened_cell, header=header, opened=opened, state=state,
                  push=1 if state == 0 else -1, half=vdd / 2, shapes=dnm.SHAPES, amplitudes=grid, checks=checks,
                  factors=dnm.CHECK_FACTORS, floor=dnm.FLOOR, ceiling=dnm.CEILING, bisections=bisections,
                  edge=dnm.EDGE, settle=dnm.SETTLE, shortest=dnm.SHORTEST_RUN, points=dnm.GRID, results=RESULTS,
                  trtol=trtol)
