"""The cache of measured figures: its key, and corrupt entries."""
from __future__ import annotations

import json
import shutil

import pytest

from usher_wave.spice import cache

DEFINITION = {"thresholds": [50.0, 50.0, 50.0, 50.0, 20.0, 20.0, 80.0, 80.0], "slew_derate_from_library": 1.0,
              "settle_fraction": 1e-4}
POINT = [{"slew_ps": 100.0, "load_ff": 10.0, "t_hold_ps": 1234.5}, "tran 1e-12 3e-09 0 1e-12"]
FIGURES = {"fall": {"in_edge": "rise", "delay_s": 5.655188406415909e-11, "transition_s": 3.946893164396947e-11,
                    "supply_energy_j": -2.9155002596276195e-15},
           "rise": {"in_edge": "fall", "delay_s": 9.651e-11, "window_s": 2.2779428439648073e-10}}


@pytest.fixture
def deck(tmp_path):
    """A small deck that includes a model file, which includes another through .lib."""
    (tmp_path / "models").mkdir()
    (tmp_path / "models" / "inner.spice").write_text(".model nch nmos level=1 vto=0.45\n")
    (tmp_path / "models" / "outer.lib").write_text(".lib tt\n.include inner.spice\n.endl tt\n")
    text = "* a deck\n.lib models/outer.lib tt\nR1 a 0 1k\n.end\n"
    return text, tmp_path


def key_of(deck_text, base, definition=DEFINITION, version="ngspice-45", point=POINT):
    return cache.point_key(cache.deck_digest(deck_text, base), cache.measurement_digest(definition), version,
                           point)


def test_key_is_stable(deck):
    text, base = deck
    assert key_of(text, base) == key_of(text, base)


def test_key_follows_the_deck_text(deck):
    text, base = deck
    assert key_of(text.replace("1k", "1.1k"), base) != key_of(text, base)


def test_key_follows_an_included_file_of_the_same_size(deck):
    text, base = deck
    before = key_of(text, base)
    inner = base / "models" / "inner.spice"
    old = inner.read_text()
    inner.write_text(old.replace("0.45", "0.46"))
    assert inner.stat().st_size == len(old)
    assert key_of(text, base) != before
    inner.write_text(old)
    assert key_of(text, base) == before


def test_key_follows_measure_py(deck, tmp_path, monkeypatch):
    text, base = deck
    copy = tmp_path / "measure.py"
    shutil.copy(cache.MEASURE_PY, copy)
    monkeypatch.setattr(cache, "MEASURE_PY", copy)
    before = key_of(text, base)
    source = copy.read_text()
    assert source.count("return t_out - t_in") == 1
    copy.write_text(source.replace("return t_out - t_in", "return t_in - t_out"))
    assert key_of(text, base) != before


def test_key_follows_the_measure_functions_of_points_py(deck, tmp_path, monkeypatch):
    text, base = deck
    copy = tmp_path / "points.py"
    shutil.copy(cache.POINTS_PY, copy)
    monkeypatch.setattr(cache, "POINTS_PY", copy)
    before = key_of(text, base)
    source = copy.read_text()
    assert source.count('vectors["i(vq)"]') >= 1
    copy.write_text(source.replace('vectors["i(vq)"]', 'vectors["i(vgnd)"]'))
    assert key_of(text, base) != before


def test_key_follows_the_measure_functions_of_three_state_py(deck, tmp_path, monkeypatch):
    text, base = deck
    copy = tmp_path / "three_state.py"
    shutil.copy(cache.THREE_STATE_PY, copy)
    monkeypatch.setattr(cache, "THREE_STATE_PY", copy)
    before = key_of(text, base)
    source = copy.read_text()
    assert source.count("DISABLE_MOVE_SHARE = 0.1\n") == 1
    copy.write_text(source.replace("DISABLE_MOVE_SHARE = 0.1\n", "DISABLE_MOVE_SHARE = 0.2\n"))
    assert key_of(text, base) != before


def test_key_follows_the_definition_the_version_and_the_point(deck):
    text, base = deck
    before = key_of(text, base)
    assert key_of(text, base, definition=dict(DEFINITION, settle_fraction=1e-3)) != before
    moved = dict(DEFINITION, thresholds=[50.0, 50.0, 50.0, 50.0, 10.0, 10.0, 90.0, 90.0])
    assert key_of(text, base, definition=moved) != before
    assert key_of(text, base, version="ngspice-44") != before
    assert key_of(text, base, point=[dict(POINT[0], load_ff=10.5), POINT[1]]) != before
    assert key_of(text, base, point=[POINT[0], "tran 2e-12 3e-09 0 2e-12"]) != before


def test_missing_include_raises(deck):
    from usher_wave.kit import UsherError

    text, base = deck
    with pytest.raises(UsherError, match="does not exist"):
        cache.deck_digest(text.replace("outer.lib", "absent.lib"), base)


def test_good_entry_round_trips_exactly(tmp_path):
    store = cache.Cache(tmp_path / "cache")
    assert store.get("ab" * 32) is None
    store.put("ab" * 32, FIGURES)
    again = cache.Cache(tmp_path / "cache").get("ab" * 32)
    assert again == FIGURES
    assert json.dumps(again, sort_keys=True) == json.dumps(FIGURES, sort_keys=True)
    assert not list((tmp_path / "cache").rglob("*.tmp"))


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("5.655188406415909e-11", "5.655188406415908e-11"),  # a figure changed
    lambda text: text.replace('"checksum":"', '"checksum":"0'),                   # the checksum changed
    lambda text: text[: len(text) // 2],                                          # cut short: not JSON
    lambda text: "",
    lambda text: "[1, 2, 3]",                                                     # JSON, not an entry
    lambda text: json.dumps({"figures": FIGURES}),                                # no checksum
], ids=["figure", "checksum", "cut", "empty", "list", "no-checksum"])
def test_corrupt_entry_is_discarded_and_counted(tmp_path, garble):
    store = cache.Cache(tmp_path / "cache")
    key = "cd" * 32
    store.put(key, FIGURES)
    path = store.path(key)
    path.write_text(garble(path.read_text()))
    assert store.get(key) is None
    assert (store.discarded, store.hits) == (1, 0)
    assert not path.exists()
    # the point is run again and put back; then it is a hit
    store.put(key, FIGURES)
    assert store.get(key) == FIGURES
    assert (store.discarded, store.hits) == (1, 1)


def test_binary_garbage_entry_is_discarded(tmp_path):
    store = cache.Cache(tmp_path / "cache")
    key = "ef" * 32
    store.put(key, FIGURES)
    store.path(key).write_bytes(b"\xff\xfe\x00garbage")
    assert store.get(key) is None
    assert store.discarded == 1


def test_a_deck_in_another_folder_keys_as_the_original_and_a_changed_netlist_does_not(tmp_path):
    keys = []
    for folder, device in (("main", "X0 Y A VGND VNB nfet l=0.15"), ("copy", "X0 Y A VGND VNB nfet l=0.15"),
                           ("patched", "X0 Y A VGND VNB nfet l=0.3")):
        netlist = tmp_path / folder / "cell.spice"
        netlist.parent.mkdir()
        netlist.write_text(f".subckt cell A Y VGND VNB\n{device}\n.ends\n")
        keys.append(cache.deck_digest(f"* deck\n.include {netlist}\nX1 A Y 0 0 cell\n.end\n", tmp_path))
    assert keys[0] == keys[1]
    assert keys[2] != keys[0]
