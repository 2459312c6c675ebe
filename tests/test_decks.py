import re
import tomllib

import pytest

from argot import decks

FLAT = """* core, extracted
.subckt core inp inn vdd vss
X0 xcomparator_xp inp vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends
"""
HIERARCHICAL = """.subckt core inp inn vdd vss
xcomparator inp inn vdd vss comparator
.ends
"""
DECK = """probe deck
xcore inp inn vdd vss core
bhold xcore.xcomparator.xp 0 i='v(xcore.xcomparator.xp)*1m'
meas tran tp when v(xcore.outp)=0.6 fall=1
"""


def test_probes_follow_a_flat_cell():
    deck = decks.flat_probes(DECK, FLAT)
    assert "xcore.xcomparator_xp 0" in deck and "v(xcore.xcomparator_xp)" in deck
    assert "v(xcore.outp)" in deck


def test_probes_of_a_hierarchical_cell_stay():
    assert decks.flat_probes(DECK, HIERARCHICAL) == DECK


def test_cell_sources_give_way_to_the_netlist(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "ROOT", tmp_path)
    (tmp_path / "core.spice").write_text(HIERARCHICAL)
    (tmp_path / "top.spice").write_text(".subckt top a b\nxcore a b a b core\n.ends\n")
    bench = tmp_path / "bench.sp"
    bench.write_text("title\n.include %s/core.spice\n.include %s/top.spice\nv1 a 0 1\n" % (tmp_path, tmp_path))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLAT)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    deck = decks.assemble(bench, header, netlist)
    assert deck.startswith("title\n.include %s\n.include %s\n" % (header, netlist))
    assert ".subckt top a b" in deck and "xcomparator" not in deck


def test_figures_take_the_last_value():
    assert decks.figures("gain = 0.9\nnoise_mv = 0.2\ngain = 1.1\n", ["gain", "noise_mv"], "deck") == {"gain": 1.1, "noise_mv": 0.2}


@pytest.mark.parametrize("text", ["gain = \n", "gain = 1.1x\n", "gain = nan\n", "gains = 1\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(decks.DeckError):
        decks.figures(text, ["gain"], "deck")


def test_run_without_the_run_files_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(decks.DeckError, match="SIGNOFF_HEADER"):
        decks.run(tmp_path / "bench.sp", tmp_path, "bench")


@pytest.mark.parametrize("body, message", [
    ("v1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(b)\n.endc\n", "vector b is not available"),
    ("v1 a 0 1\nr1 a 0 1k\n.control\ntran 1n 10n\nmeas tran x when v(a)=5 rise=1\n.endc\n", "measure"),
    ("v1 a 0 1\nr1 a 0 1k\nx1 a 0 nosuchcell\n.control\nop\n.endc\n", "ngspice"),
])
def test_deck_error_fails(tmp_path, monkeypatch, body, message):
    (tmp_path / "header.spice").write_text(".param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    bench = tmp_path / "bench.sp"
    bench.write_text("broken bench\n" + body)
    with pytest.raises(decks.DeckError, match=message):
        decks.run(bench, tmp_path, "bench")


def test_clean_deck_returns_its_log(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(".param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    bench = tmp_path / "bench.sp"
    bench.write_text("divider\nv1 a 0 {vdd}\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet half_v = v(b)\nprint half_v\n.endc\n")
    text = decks.run(bench, tmp_path, "bench")
    assert decks.figures(text, ["half_v"], "divider") == {"half_v": pytest.approx(0.6)}


def test_raw_file_of_a_run_is_removed(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(".param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    (tmp_path / "earlier.raw").write_text("kept\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    bench = tmp_path / "bench.sp"
    bench.write_text("divider\nv1 a 0 {vdd}\nr1 a b 1k\nr2 b 0 1k\n.control\nsave all\nop\nwrite stress.raw\n"
                     "let half_v = v(b)\nprint half_v\n.endc\n")
    text = decks.run(bench, tmp_path, "bench")
    assert "half_v" in text
    assert not (tmp_path / "stress.raw").exists()
    assert (tmp_path / "earlier.raw").read_text() == "kept\n"


DIVIDER = "divider\nv1 a 0 {vdd}\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet half_v = v(b)\nprint half_v\n.endc\n"


def divider_run(tmp_path, monkeypatch, folder, cells="* cells of one bench\n"):
    (tmp_path / "header.spice").write_text("* tt\n.param vdd=1.2\n")
    folder.mkdir(exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setattr(decks, "KEPT", tmp_path / "kept")
    bench = tmp_path / "bench.sp"
    bench.write_text(DIVIDER)
    return decks.run(bench, folder, "bench", reuse=True)


def test_identical_deck_reuses_the_kept_log(tmp_path, monkeypatch):
    first = divider_run(tmp_path, monkeypatch, tmp_path / "model")

    def no_simulator(*args, **kwargs):
        raise AssertionError("ngspice ran for a deck whose log is kept")

    monkeypatch.setattr(decks.subprocess, "run", no_simulator)
    # the cells' comment names the bench; it does not change the simulation
    second = divider_run(tmp_path, monkeypatch, tmp_path / "adc_dc", cells="* cells of another bench\n")
    assert second == first
    assert (tmp_path / "adc_dc" / "bench.log").read_text() == first


def test_changed_cells_run_again(tmp_path, monkeypatch):
    divider_run(tmp_path, monkeypatch, tmp_path / "model")
    text = divider_run(tmp_path, monkeypatch, tmp_path / "adc_dc", cells="* other\nr9 a 0 1k\n")
    assert decks.figures(text, ["half_v"], "divider") == {"half_v": pytest.approx(0.6)}
    assert len(list((tmp_path / "kept").glob("*.log"))) == 2


def test_failed_deck_keeps_no_log(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(".param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(decks, "KEPT", tmp_path / "kept")
    bench = tmp_path / "bench.sp"
    bench.write_text("broken\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(b)\n.endc\n")
    with pytest.raises(decks.DeckError):
        decks.run(bench, tmp_path, "bench", reuse=True)
    assert not list((tmp_path / "kept").glob("*"))


def test_command_runs_in_signoff_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert decks.command("bench", lambda folder: 0 if folder == str(tmp_path) else 2) == 0


def test_command_error_ends_with_status_one(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def bench(folder):
        raise decks.DeckError("adc_dc.log: timestep too small")

    assert decks.command("adc_dc", bench) == 1
    assert capsys.readouterr().err == "adc_dc: adc_dc.log: timestep too small\n"


def test_only_stress_decks_save_every_node():
    config = tomllib.loads((decks.ROOT / "signoff" / "argot.toml").read_text())
    stress = {bench["deck"] for bench in config["bench"] if "argot.stress" in bench.get("post", "")}
    assert stress == {"benches/oc.sp", "benches/hold.sp"}
    for deck in sorted((decks.ROOT / "benches").glob("*.sp")):
        name = f"benches/{deck.name}"
        text = decks.project_text(deck, set())
        saves_all = bool(re.search(r"(?im)^\s*\.?save\s+all\b", text))
        assert saves_all == (name in stress), name
