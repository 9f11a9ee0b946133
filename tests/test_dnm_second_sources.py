import math

import pytest

from conftest import SKY130, bitcell_netlist, models
from lapwing import sim
from lapwing.measure import MeasureError, dnm
from lapwing.measure.bench import butterfly_curves
from lapwing.measure.butterfly import butterfly
from lapwing.netlist.dnm import RESULTS, search_deck, static_deck
from lapwing.netlist.opened import open_storage_loop

VDD = 0.6
RECTANGULAR, TRIANGULAR, EXPONENTIAL = dnm.SHAPES
BRACKET = 0.01


@pytest.fixture(scope="module")
def search(tmp_path_factory):
    """The dnm search on the SKY130 schematic at tt, at the top amplitude of each shape only."""
    folder = tmp_path_factory.mktemp("dnm")
    header = folder / "header.spice"
    header.write_text(models("tt") + f"\n.param vdd={VDD}\n")
    cells = folder / "cells.spice"
    cells.write_text(bitcell_netlist())
    opened = folder / "opened.spice"
    opened.write_text(open_storage_loop(cells.read_text(), SKY130.nfet, SKY130.pfet))

    sim.run_all(SKY130, [sim.Run("static", folder / "static", "static.spice", static_deck(header, cells, opened))])
    lobes = butterfly(*butterfly_curves(folder / "static", "dnm"), VDD)
    grid = {pulse.name: dnm.amplitudes(pulse, lobes.snm, VDD)[-1:] for pulse in dnm.SHAPES}
    checks = {pulse.name: dnm.check_amplitudes(pulse, lobes.snm) for pulse in dnm.SHAPES}
    state = 0 if lobes.worst == "q_low" else 1
    deck = search_deck(header, opened, VDD, state, grid, checks)
    sim.run_all(SKY130, [sim.Run("search", folder / "search", "search.spice", deck)])
    recorded = dnm.read_results(folder / "search" / RESULTS)
    rows = {pulse.name: dnm.table(folder / "search", pulse, recorded.shapes[pulse.name], VDD, state)
            for pulse in dnm.SHAPES}
    return {"folder": folder / "search", "deck": deck, "state": state, "rows": rows}


def critical(search, pulse):
    (row,) = search["rows"][pulse.name]
    assert row.search.status == dnm.CRITICAL, row.describe()
    return row


def whole_energy(search, pulse):
    time, noise, _, _ = dnm.read_export(search["folder"] / f"{pulse.name}_0.txt")
    return dnm.energy(time, noise, time[-1]), time, noise


# Closed forms over the whole pulse. The rectangle's 1% edges take a third of their length off its
# energy, 0.33%, and the exported double exponential runs past 30 tn, where its tail is e^-12 of it.
@pytest.mark.parametrize("pulse, factor", [(RECTANGULAR, 1.0), (TRIANGULAR, 1 / 3), (EXPONENTIAL, 4 / 3)])
def test_pulse_energy_equals_its_closed_form(search, pulse, factor):
    row = critical(search, pulse)
    energy, _, _ = whole_energy(search, pulse)
    closed = factor * row.amplitude ** 2 * row.search.high
    assert energy == pytest.approx(closed, rel=0.01)


def test_exponential_pulse_is_positive_and_peaks_where_it_should(search):
    row = critical(search, EXPONENTIAL)
    _, time, noise = whole_energy(search, EXPONENTIAL)
    assert min(noise) >= 0
    peak = max(range(len(noise)), key=noise.__getitem__)
    assert time[peak] == pytest.approx(1.25 * math.log(5) * row.search.high, rel=0.05)
    assert noise[peak] == pytest.approx(EXPONENTIAL.peak * row.amplitude, rel=0.005)


def pulse_deck(search, pulse, amplitude, durations, swapped=False, reltol=None):
    """The search deck's circuit with a control script of our own: one transient per duration."""
    circuit = search["deck"].split("\n.control\n")[0]
    if reltol is not None:
        assert circuit.count(" reltol=1e-5") == 1
        circuit = circuit.replace(" reltol=1e-5", f" reltol={reltol}")
    if swapped:
        old = "(exp(-time/(5*{tn})) - exp(-time/{tn}))"
        assert old in circuit
        circuit = circuit.replace(old, "(exp(-time/{tn}) - exp(-time/(5*{tn})))")
    lines = [circuit, ".control", "set num_threads=1", f"alterparam {pulse.name} = 1",
             f"alterparam span = {pulse.driven}", f"alterparam vn = {amplitude!r}"]
    for index, duration in enumerate(durations):
        stop = max((pulse.length + dnm.SETTLE) * duration, dnm.SHORTEST_RUN)
        lines += [f"alterparam tn = {duration!r}", "reset", f"tran {duration / 50!r} {stop!r} 0 {stop / 200!r}",
                  f"wrdata pulse_{index}.txt v(noise) v(q) v(qb)", "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


# The search's own solver tolerance, and one a hundred times tighter
@pytest.mark.parametrize("reltol", [None, "1e-7"])
def test_critical_duration_lies_between_one_percent_either_side(search, tmp_path, reltol):
    row = critical(search, RECTANGULAR)
    above, below = row.search.high * (1 + BRACKET), row.search.high * (1 - BRACKET)
    deck = pulse_deck(search, RECTANGULAR, row.amplitude, [above, below], reltol=reltol)
    sim.run_all(SKY130, [sim.Run("bracket", tmp_path, "bracket.spice", deck)])

    time, _, q, qb = dnm.read_export(tmp_path / "pulse_0.txt")
    assert dnm.flip_time(time, q, qb, VDD, search["state"]) > 0
    time, _, q, qb = dnm.read_export(tmp_path / "pulse_1.txt")
    sign = 1 if search["state"] == 0 else -1
    assert sign * (q[-1] - qb[-1]) < -VDD / 2
    with pytest.raises(MeasureError, match="did not flip"):
        dnm.flip_time(time, q, qb, VDD, search["state"])


def test_swapped_time_constants_keep_the_energy_and_turn_the_sign(search, tmp_path):
    row = critical(search, EXPONENTIAL)
    deck = pulse_deck(search, EXPONENTIAL, row.amplitude, [row.search.high], swapped=True)
    sim.run_all(SKY130, [sim.Run("swapped", tmp_path, "swapped.spice", deck)])
    time, noise, _, _ = dnm.read_export(tmp_path / "pulse_0.txt")
    correct, _, _ = whole_energy(search, EXPONENTIAL)
    assert dnm.energy(time, noise, time[-1]) == pytest.approx(correct, rel=0.01)
    with pytest.raises(MeasureError, match="goes negative"):
        dnm.check_pulse(tmp_path / "pulse_0.txt", EXPONENTIAL, row.amplitude, noise)
