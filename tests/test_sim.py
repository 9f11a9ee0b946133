import os

import pytest

from lapwing import kits, sim
from lapwing.kits import KitError
from lapwing.kits.sky130 import section

SKY130 = kits.get("sky130")
IHP = kits.get("ihp-sg13g2")
TT = {"name": "tt", "process": "tt", "temp": 27, "vdd": 1.8}


def divider(title, value="1k"):
    return f"{title}\nV1 a 0 1\nR1 a b 1k\nR2 b 0 {value}\n.control\nop\nprint v(b)\n.endc\n.end\n"


def test_decks_run_each_in_its_own_folder(tmp_path):
    runs = [sim.Run(f"divider{index}", tmp_path / f"divider{index}", "divider.spice", divider("divider", value))
            for index, value in enumerate(["1k", "3k"])]
    logs = sim.run_all(SKY130, runs, workers=2)
    assert "v(b) = 5.0" in logs["divider0"]
    assert "v(b) = 7.5" in logs["divider1"]
    for run in runs:
        assert (run.folder / ".spiceinit").read_text().splitlines()[0] == "set num_threads=1"
        assert (run.folder / "run.log").read_text() == logs[run.name]


def test_an_error_in_one_deck_fails_the_batch_with_its_log(tmp_path):
    runs = [sim.Run("good", tmp_path / "good", "deck.spice", divider("good")),
            sim.Run("bad", tmp_path / "bad", "deck.spice", divider("bad", "{unknown}"))]
    with pytest.raises(sim.SimulationError, match=r"(?s)^bad: ngspice .*bad/run.log.*unknown"):
        sim.run_all(SKY130, runs, workers=1)


def test_a_later_deck_does_not_start_after_a_failure(tmp_path):
    runs = [sim.Run("bad", tmp_path / "bad", "deck.spice", divider("bad", "{unknown}")),
            sim.Run("later", tmp_path / "later", "deck.spice", divider("later"))]
    with pytest.raises(sim.SimulationError, match="^bad: "):
        sim.run_all(SKY130, runs, workers=1)
    assert not (tmp_path / "later" / "run.log").exists()


def test_two_runs_with_one_name_are_refused(tmp_path):
    runs = [sim.Run("same", tmp_path / "one", "deck.spice", divider("one")),
            sim.Run("same", tmp_path / "two", "deck.spice", divider("two"))]
    with pytest.raises(sim.SimulationError, match="share a name"):
        sim.run_all(SKY130, runs)


def test_a_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sim.SimulationError, match="ngspice is not on PATH"):
        sim.run_all(SKY130, [sim.Run("divider", tmp_path / "divider", "deck.spice", divider("divider"))])


def test_the_batch_uses_the_cores_it_may_run_on():
    assert sim.cores() == len(os.sched_getaffinity(0))


# Model and start-up lines

def test_sky130_section_is_written_out_with_whole_paths():
    lines = SKY130.models("fs")
    assert ".param mismatch_factor=1" in lines
    assert any(line.endswith("/continuous/parameters_fet_fs.spice") for line in lines)
    assert all(line.startswith(".param ") or os.path.isabs(line.split()[1]) for line in lines)
    assert sim.header(SKY130, {"process": "fs", "temp": 125}).endswith("\n.temp 125")


def test_sg13g2_loads_its_corner_section_and_the_kits_osdi_models():
    assert IHP.models("sf")[0].endswith("cornerMOSlv.lib mos_sf")
    assert any("psp103.osdi" in line for line in IHP.startup())


@pytest.mark.parametrize("kit", [SKY130, IHP], ids=lambda kit: kit.name)
def test_an_unknown_process_fails(kit):
    with pytest.raises(KitError, match="no section .*typ"):
        kit.models("typ")


def test_a_section_card_that_cannot_be_followed_fails(tmp_path):
    library = tmp_path / "models.lib"
    library.write_text(".lib tt\n.param a=1\n.model nmos nmos level=1\n.endl tt\n")
    with pytest.raises(KitError, match="cannot follow '.model nmos"):
        section(library, "tt")


def test_a_section_calling_another_is_written_out(tmp_path):
    library = tmp_path / "models.lib"
    library.write_text(".lib tt\n.param a=1\n.lib 'models.lib' inner\n.endl tt\n.lib inner\n.include inner.spice\n.endl inner\n")
    assert section(library, "tt") == [".param a=1", f".include {tmp_path / 'inner.spice'}"]


def test_without_pdk_root_the_models_fail(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        SKY130.models("tt")


def test_a_missing_osdi_model_fails(tmp_path, monkeypatch):
    init = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    init.parent.mkdir(parents=True)
    init.write_text("osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="psp103.osdi, which is missing"):
        IHP.startup()
