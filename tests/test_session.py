"""The libngspice session, the options line, deck templates and the files a deck reaches."""
from __future__ import annotations

import pytest

from conftest import CASES, INV2
from usher_wave import points
from usher_wave.cells import CELL_DEFS
from usher_wave.kit import UsherError
from usher_wave.spice import session as _session
from usher_wave.spice.session import SimulationError


def load_case(session, name: str):
    return session.load(("core-case", name), (CASES / name).read_text(), name)


@pytest.mark.parametrize("name,why", [("unknown_subckt.sp", "unknown subckt"),
                                      ("unknown_model.sp", "could not load")])
def test_deck_that_cannot_load_raises_with_its_path(ngspice, name, why):
    with pytest.raises(SimulationError, match=why) as err:
        load_case(ngspice, name)
    path = ngspice.run_dir / name
    assert str(path) in str(err.value)
    assert path.read_text() == (CASES / name).read_text()
    assert ngspice.loaded_key is None
    assert "\n" not in str(err.value)


def test_run_that_fails_raises_with_its_path_every_time(ngspice):
    load_case(ngspice, "floating_node.sp")
    path = str(ngspice.run_dir / "floating_node.sp")
    with pytest.raises(SimulationError, match="singular matrix") as err:
        ngspice.analysis("op")
    assert path in str(err.value)
    # ngspice keeps the failed state; the same analysis again must fail again, not pass from it
    with pytest.raises(SimulationError, match=path):
        ngspice.analysis("op")
    with pytest.raises(SimulationError, match=path):
        ngspice.analysis("tran 1n 10n")


def test_deck_that_runs_and_its_vectors(ngspice):
    load_case(ngspice, "resistor_divider.sp")
    ngspice.analysis("op")
    assert ngspice.vector("v(b)")[0] == pytest.approx(1.2, rel=1e-9)
    assert ngspice.vector("i(v1)")[0] == pytest.approx(-1.8 / 3e3, rel=1e-9)
    with pytest.raises(SimulationError, match="no vector 'v\\(nosuch\\)'"):
        ngspice.vector("v(nosuch)")
    with pytest.raises(SimulationError, match="resistor_divider.sp"):
        ngspice.command("alterparam nosuch_param=1")
    assert ngspice.version.startswith("ngspice-45")


def test_options_line_is_one_option_line_with_gmin():
    line = _session.options_line()
    assert line.lower().startswith(".option ")
    assert "gmin=1e-15" in line.split()
    text = [row for row in _session.OPTIONS_FILE.read_text().splitlines() if row.strip() and not row.startswith("*")]
    assert text == [line]
    assert _session.options_values() == line.split(None, 1)[1]


@pytest.mark.parametrize("text", ["", "* only a comment\n", ".option gmin=1e-15\n.option reltol=1e-4\n",
                                  "gmin=1e-15 reltol=1e-4\n", ".temp 25\n"],
                         ids=["empty", "comment", "two-lines", "no-keyword", "not-an-option"])
def test_garbled_options_file_raises(monkeypatch, tmp_path, text):
    path = tmp_path / "options.sp"
    path.write_text(text)
    monkeypatch.setattr(_session, "OPTIONS_FILE", path)
    with pytest.raises(UsherError, match="exactly one .option line"):
        _session.options_line()


def test_render_fills_every_placeholder_or_raises(tmp_path):
    template = tmp_path / "t.sp"
    template.write_text("* ${cell}\nCL Y 0 ${load_ff}f\n.end\n")
    assert _session.render(str(template), cell="inv", load_ff=10) == "* inv\nCL Y 0 10f\n.end\n"
    with pytest.raises(UsherError, match=r"no value for \$\{load_ff\}"):
        _session.render(str(template), cell="inv")
    with pytest.raises(UsherError, match="no deck template"):
        _session.render(str(tmp_path / "absent.sp"), cell="inv")


def test_included_files_follow_lib_and_include_recursively(tmp_path):
    (tmp_path / "models" / "deep").mkdir(parents=True)
    (tmp_path / "models" / "all.lib").write_text(
        "* a model library\n.lib tt\n.include deep/a.spice\n.lib ../corner.lib fast\n.endl tt\n")
    (tmp_path / "models" / "deep" / "a.spice").write_text(".include b.spice\n.model x nmos\n")
    (tmp_path / "models" / "deep" / "b.spice").write_text(".inc \"../all.lib\"\n")  # a cycle
    (tmp_path / "corner.lib").write_text(".lib fast\n.param k=1\n.endl fast\n")
    (tmp_path / "netlist.spice").write_text(".subckt c A Y\nR1 A Y 1\n.ends\n")
    deck = "* deck\n.lib models/all.lib tt\n.INCLUDE netlist.spice\n* .include commented.spice\nR1 a 0 1\n"
    found = _session.included_files(deck, tmp_path)
    assert found == [(tmp_path / p).resolve() for p in
                     ("models/all.lib", "models/deep/a.spice", "models/deep/b.spice", "corner.lib",
                      "netlist.spice")]


def test_included_file_missing_raises(tmp_path):
    (tmp_path / "a.spice").write_text(".include missing.spice\n")
    with pytest.raises(UsherError, match="missing.spice, which does not exist"):
        _session.included_files(".include a.spice\n", tmp_path)
    with pytest.raises(UsherError, match="does not exist"):
        _session.included_files(".lib absent.lib tt\n", tmp_path)


def test_included_files_of_the_inv2_deck(the_kit, tt, tt_header, inv2_extracted):
    deck = points.deck_for(the_kit, tt, tt_header, INV2, CELL_DEFS[INV2], inv2_extracted)
    found = _session.included_files(deck, _session.HERE)
    assert found[0] == the_kit.models.resolve()
    assert _session.OPTIONS_FILE.resolve() in found and inv2_extracted.resolve() in found
    # the combined library only includes: the model files themselves are reached through it
    names = {p.name for p in found}
    assert any("nfet_01v8" in n for n in names) and any("pfet_01v8_hvt" in n for n in names)


@pytest.mark.parametrize("lines, found", [
    (["stdout Instance: a_out1   Message: x value 2.4 exceeds table limits,"],
     "Instance: a_out1   Message: x value 2.4 exceeds table limits,"),
    (["stderr Error: unknown model tab"], "Error: unknown model tab"),
    (["stdout Reducing trtol to 1 for xspice 'A' devices", "stderr Warning: singular matrix:  check node x"],
     "Warning: singular matrix:  check node x"),
    (["stdout Reducing trtol to 1 for xspice 'A' devices", "stdout error is in the title line"], None),
])
def test_first_failure_takes_stderr_failures_and_a_table_left_on_either_stream(lines, found):
    assert _session.first_failure(lines) == found
