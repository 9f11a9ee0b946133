import re

import pytest

from conftest import (BENCHES, bitcell_netlist, lobes, models, printed, resized, run_bench, run_ngspice, run_post,
                      run_seevinck)

DEVICE = re.compile(r"^X(\w+) (\S+) (\S+) (\S+) (\S+) (\S+) (.*)$", re.M)


def post(folder, vdd):
    result = run_post("hold_post.py", folder, str(vdd))
    assert result.returncode == 0, result.stderr
    return printed(result.stdout)


# Levels in units of VDD with Q low, WL low and both bitlines at VDD
Q_LOW = {"BL": 1, "BLB": 1, "WL": 0, "Q": 0, "QB": 1, "VDD": 1, "VSS": 0}


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nominal")
    netlist = bitcell_netlist()
    return {"hold_1.8": run_bench(folder / "hold_1.8", "hold", netlist, 1.8),
            "hold_0.6": run_bench(folder / "hold_0.6", "hold", netlist, 0.6),
            "seevinck": run_seevinck(folder / "seevinck", netlist)}


# Both methods find the same squares, one by interpolating the 5 mV samples of the hold deck and
# one by solving every diagonal in the circuit, so they agree well inside these tolerances. A
# diagonal taken for the side would be off by a factor of sqrt(2).
TOLERANCE_MV = {1.8: 1.0, 0.6: 0.5}


@pytest.mark.parametrize("vdd, key", [(1.8, "nom"), (0.6, "ret")])
def test_seevinck_agrees_with_the_hold_figure(nominal, vdd, key):
    figures = post(nominal[f"hold_{vdd}"], vdd)
    seevinck = nominal["seevinck"]
    expected = 1e3 * min(seevinck[f"seevinck_{key}_q_low"], seevinck[f"seevinck_{key}_q_high"])
    assert figures["snm_mv"] == pytest.approx(expected, abs=TOLERANCE_MV[vdd])


def test_seevinck_agrees_on_each_lobe_of_a_skewed_cell(tmp_path):
    netlist = resized(bitcell_netlist(), "PDR", "W", 0.42)
    butterfly_lobes = lobes(run_bench(tmp_path / "hold", "hold", netlist, 1.8), 1.8)
    seevinck = run_seevinck(tmp_path / "seevinck", netlist)
    q_low, q_high = seevinck["seevinck_nom_q_low"], seevinck["seevinck_nom_q_high"]
    assert abs(q_low - q_high) > 0.02
    assert butterfly_lobes.q_low.side == pytest.approx(q_low, abs=1e-3)
    assert butterfly_lobes.q_high.side == pytest.approx(q_high, abs=1e-3)
    assert butterfly_lobes.worst == ("q_low" if q_low < q_high else "q_high")


def off_devices(netlist):
    """Devices with VDD across them and the gate at the source's level, with their bias and drain."""
    found = {}
    for name, drain, gate, source, bulk, model, sizes in DEVICE.findall(netlist):
        kind = "n" if "nfet" in model else "p"
        levels = {"d": Q_LOW[drain], "g": Q_LOW[gate], "s": Q_LOW[source], "b": Q_LOW[bulk]}
        if levels["d"] == levels["s"]:
            continue
        off_level = min(levels["d"], levels["s"]) if kind == "n" else max(levels["d"], levels["s"])
        assert levels["g"] == off_level, f"{name} conducts in a held state"
        found[name] = {"model": model, "sizes": sizes, "levels": levels, "kind": kind,
                       "drain": "d" if levels["d"] != levels["g"] else "s"}
    return found


def hold_options():
    """The .option line of the hold deck, so that both decks solve with the same gmin."""
    return re.search(r"(?m)^\.option .*$", (BENCHES / "hold.spice").read_text())[0]


def off_current_deck(devices, vdd):
    lines = ["off currents of the bitcell devices alone, Q low, WL low, bitlines at VDD", models(), hold_options()]
    for name, device in devices.items():
        nodes = " ".join(f"{name}_{terminal}" for terminal in "dgsb")
        lines.append(f"X{name} {nodes} {device['model']} {device['sizes']}")
        lines += [f"V{name}_{terminal} {name}_{terminal} 0 {level * vdd}" for terminal, level in device["levels"].items()]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print i(v{name}_{device['drain']})" for name, device in devices.items()]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def test_off_currents_alone_against_the_supply_current(nominal, tmp_path):
    vdd = 0.6
    devices = off_devices(bitcell_netlist())
    assert sorted(devices) == ["PDR", "PGL", "PUL"]
    log = run_ngspice(tmp_path, "off.spice", {"off.spice": off_current_deck(devices, vdd)})
    printed_currents = dict(re.findall(r"(?m)^i\((\S+)\) = (\S+)\s*$", log))
    currents = {name: float(printed_currents[f"v{name}_{device['drain']}".lower()]) for name, device in devices.items()}
    for name, device in devices.items():
        # The voltage source on an n drain at VDD delivers (negative), the one on the p drain at ground takes in
        assert (currents[name] < 0) if device["kind"] == "n" else (currents[name] > 0), name
    off = sum(abs(value) for value in currents.values())
    supply = post(nominal["hold_0.6"], vdd)["leakage_pa"] * 1e-12

    # The supplies feed the off devices and also the access device on the high side, PGR, whose
    # source and drain both sit at VDD over the substrate. That is PGL's drain junction twice,
    # without PGL's channel current.
    assert off < supply <= 1.02 * (off + 2 * abs(currents["PGL"]))
