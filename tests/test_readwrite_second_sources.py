import pytest

from conftest import (CASES, bench_deck, bitcell_netlist, lobes, resized, run_bench, run_ngspice,
                      run_seevinck)
from lapwing import kits
from lapwing.measure.bench import write_sweeps
from lapwing.measure.wrdata import read_vectors
from lapwing.measure.write import write_margin
from lapwing.sizing import chosen

RAMP = CASES / "write_ramp.spice"
VDD = 1.8


def ramp_trip(bitline, high, low):
    """The bitline voltage at the first sample where the node holding 1 has fallen through the other."""
    split = [one - other for one, other in zip(high, low)]
    assert split[0] > 0.5 * VDD
    index = next(index for index, value in enumerate(split) if value <= 0)
    share = split[index - 1] / (split[index - 1] - split[index])
    return bitline[index - 1] + share * (bitline[index] - bitline[index - 1])


def test_transient_ramp_agrees_with_the_write_sweep(tmp_path):
    # A PUR twice as long makes QB easier to pull down, so the two sides trip apart. At fs hot, the
    # corner where the cell is hardest to write, at 1.4 mV a nanosecond the cell lags the ramp by a
    # few millivolts at most, and the sweep's 5 mV steps add as much again.
    length = chosen(kits.get("sky130"))["pu"][1]
    netlist = resized(bitcell_netlist(), "PUR", "L", f"{2 * length:g}")
    folder = run_bench(tmp_path / "readwrite", "readwrite", netlist, VDD, "fs", 125)
    trips = write_margin(*write_sweeps(folder, "readwrite"), VDD)
    dc = {"q": trips.q, "qb": trips.qb}

    ramp_folder = tmp_path / "ramp"
    ramp_folder.mkdir()
    run_ngspice(ramp_folder, "write_ramp.spice", {"write_ramp.spice": bench_deck(RAMP.read_text(), VDD, "fs", 125),
                                                  "lw_bitcell.spice": netlist})
    names = ["v(bl)", "v(q)", "v(qb)", "v(blb_other)", "v(q_other)", "v(qb_other)"]
    _, waves = read_vectors(ramp_folder / "write_ramp.txt", names)
    ramp = {"q": ramp_trip(waves["v(bl)"], waves["v(q)"], waves["v(qb)"]),
            "qb": ramp_trip(waves["v(blb_other)"], waves["v(qb_other)"], waves["v(q_other)"])}

    assert dc["qb"] - dc["q"] > 0.05
    for side in ("q", "qb"):
        assert dc[side] == pytest.approx(ramp[side], abs=0.010), side


def test_seevinck_agrees_on_each_read_lobe_of_a_skewed_cell(tmp_path):
    # read SNM at sf hot, the corner where it is smallest, with PDR at the kit's smallest width
    netlist = resized(bitcell_netlist(), "PDR", "W", 0.42)
    butterfly = lobes(run_bench(tmp_path / "readwrite", "readwrite", netlist, VDD, "sf", 125), VDD, "readwrite")
    seevinck = run_seevinck(tmp_path / "seevinck", netlist, "sf", 125, word_line=1)
    q_low, q_high = seevinck["seevinck_nom_q_low"], seevinck["seevinck_nom_q_high"]
    assert abs(q_low - q_high) > 0.02
    assert butterfly.q_low.side == pytest.approx(q_low, abs=1e-3)
    assert butterfly.q_high.side == pytest.approx(q_high, abs=1e-3)
    assert butterfly.worst == ("q_low" if q_low < q_high else "q_high")
