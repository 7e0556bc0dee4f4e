"""Whole-or-nothing writes, and the clean-up after killed writers."""
from __future__ import annotations

import pytest

from usher_wave.files import remove_temporaries, temporary_name, write_atomic


def test_write_atomic_replaces_the_file_and_leaves_no_temporary(tmp_path):
    target = tmp_path / "deep" / "cell.lib"
    write_atomic(target, "first\n")
    write_atomic(target, b"second\n")
    assert target.read_text() == "second\n"
    assert sorted(p.name for p in target.parent.iterdir()) == ["cell.lib"]


def test_a_failed_write_keeps_the_last_good_file(tmp_path, monkeypatch):
    target = tmp_path / "cell.lib"
    write_atomic(target, "good\n")

    def cut_short(self, data):
        self.open("w").write(data[:3])
        raise OSError("disk full")

    monkeypatch.setattr(type(target), "write_text", cut_short)
    with pytest.raises(OSError, match="disk full"):
        write_atomic(target, "better\n")
    monkeypatch.undo()
    assert target.read_text() == "good\n"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["cell.lib"]


def test_remove_temporaries_takes_only_the_killed_writers_files(tmp_path):
    (tmp_path / "ab").mkdir()
    killed = [temporary_name(tmp_path / "ab" / "key.json", 4242), temporary_name(tmp_path / "x.lib", 4243)]
    alive = temporary_name(tmp_path / "ab" / "other.json", 999)
    for path in killed + [alive]:
        path.write_text("half")
    (tmp_path / "ab" / "key.json").write_text("{}")
    assert remove_temporaries(tmp_path, [4242, 4243]) == 2
    assert sorted(str(p.relative_to(tmp_path)) for p in tmp_path.rglob("*") if p.is_file()) == [
        "ab/.other.json.999.tmp", "ab/key.json"]
