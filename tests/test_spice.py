# ==============================================================================
# test_spice.py : the simulation store of arox/spice.py
# ==============================================================================

import pytest

from arox import spice


@pytest.fixture
def store(tmp_path, monkeypatch):
    """A private store and a stand-in simulator that counts its runs and writes its data file."""
    monkeypatch.setattr(spice, "CACHE", tmp_path / "store")
    monkeypatch.delenv("AROX_SIMCACHE", raising=False)
    calls = []

    def simulate(path, minutes):
        calls.append(path)
        value = (path.parent / "level.spice").read_text().split()[-1]
        (path.parent / "out.txt").write_text(f"0 {value}\n")
        if value == "bad":
            raise spice.SimulationError("stand-in failure")
        return f"level = {value}\n"

    monkeypatch.setattr(spice, "_simulate", simulate)
    return calls


DECK = "title\n.include level.spice\n.control\nrun\nwrdata out.txt v(a)\n.endc\n.end\n"


def _run(folder, level):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "level.spice").write_text(f"* level\nVa a 0 {level}\n")
    return spice.run(DECK, folder, "deck")


def test_same_inputs_run_once_and_give_the_same_data(tmp_path, store):
    first = _run(tmp_path / "a", "0.7")
    second = _run(tmp_path / "b", "0.7")
    assert len(store) == 1
    assert first == second == "level = 0.7\n"
    assert (tmp_path / "b" / "out.txt").read_text() == "0 0.7\n"
    assert (tmp_path / "b" / "deck.log").read_text() == first


def test_a_changed_include_runs_again(tmp_path, store):
    _run(tmp_path / "a", "0.7")
    changed = _run(tmp_path / "a", "0.9")
    assert len(store) == 2
    assert changed == "level = 0.9\n"
    assert (tmp_path / "a" / "out.txt").read_text() == "0 0.9\n"


def test_a_failed_run_is_not_stored(tmp_path, store):
    for _ in range(2):
        with pytest.raises(spice.SimulationError):
            _run(tmp_path / "a", "bad")
    assert len(store) == 2


def test_a_missing_include_fails(tmp_path, store):
    folder = tmp_path / "a"
    folder.mkdir()
    with pytest.raises(spice.SimulationError, match="does not exist"):
        spice.run(DECK, folder, "deck")
    assert store == []


def test_store_off_always_simulates(tmp_path, store, monkeypatch):
    monkeypatch.setenv("AROX_SIMCACHE", "off")
    _run(tmp_path / "a", "0.7")
    _run(tmp_path / "a", "0.7")
    assert len(store) == 2


def test_lib_section_lines_include_nothing():
    assert spice.INCLUDE.findall('.lib "/x/models.lib" tt\n.lib tt\n.include cells.spice\n') == \
        ["/x/models.lib", "cells.spice"]


def test_equal_includes_from_other_folders_share_a_fingerprint(tmp_path):
    for name in ("a", "b"):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "cells.spice").write_text(f"* written for bench {name}\nR1 a 0 1k\n")
        (folder / "deck.sp").write_text(f'title\n.include "{folder / "cells.spice"}"\n.end\n')
    first = spice.deck_inputs(tmp_path / "a" / "deck.sp")
    second = spice.deck_inputs(tmp_path / "b" / "deck.sp")
    assert first == second
    (tmp_path / "b" / "cells.spice").write_text("R1 a 0 2k\n")
    assert spice.deck_inputs(tmp_path / "b" / "deck.sp") != first
