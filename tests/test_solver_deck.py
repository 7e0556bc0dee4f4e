"""The solver's deck reader on the rendered line templates and on small decks written here."""
from __future__ import annotations

import math
from functools import partial

import pytest

from usher_wave.line.decks import TOPOLOGIES
from usher_wave.solver import elements
from usher_wave.solver.deck import read_deck
from usher_wave.solver.elements import DeckError
from usher_wave.spice import session

approx = partial(pytest.approx, rel=1e-12, abs=0.0)

INV = "sky130_fd_sc_hd__inv_2"
NAND = "sky130_fd_sc_hd__nand2_4"
FIELDS = dict(cell=INV, corner="tt", in_pin="A", out_pin="Y", models="/models/sky130.lib.spice", section="tt",
              options="/decks/options.sp", netlist="/decks/inv_2.spice", temp_c="25", vdd_v="1.8",
              ramp_over_slew="1.5", ports="A VGND VNB VPB VPWR Y", vectors="v(a) v(Y) v(far)", held_title="",
              held_inputs="")


def template(topology: str, **params) -> elements.Deck:
    return read_deck(session.render(TOPOLOGIES[topology], **FIELDS), topology, params, cells=[INV])


def by_name(deck: elements.Deck) -> dict:
    return {element.name: element for element in deck.elements}


def test_t_template_with_an_override_and_its_dependent():
    deck = template("t", slew_ps=40, td_ps="50")
    found = by_name(deck)
    assert deck.params["ramp_s"] == approx(40e-12 * 1.5)
    assert found["x1"] == elements.Instance("x1", ("a", "vgnd", "vnb", "vpb", "vpwr", "y"), INV, 9)
    assert found["vpwr"].waveform == elements.Dc(1.8) and found["vgnd"].minus == "0"
    pulse = found["vin"].waveform
    assert (pulse.v1, pulse.v2, pulse.period_s) == (0.0, 1.8, 1.0)
    assert (pulse.delay_s, pulse.rise_s, pulse.fall_s, pulse.width_s) == (approx(20e-12), approx(60e-12),
                                                                         approx(60e-12), approx(2e-9))
    line = found["tline"]
    assert (line.a_plus, line.a_minus, line.b_plus, line.b_minus) == ("y", "0", "far", "0")
    assert (line.z0_ohm, line.td_s, line.line) == (1000.0, approx(50e-12), 17)
    assert found["crx"].farad == approx(2e-15)
    assert deck.temp_c == 25.0 and deck.libs == (("/models/sky130.lib.spice", "tt"),)
    assert deck.includes == ("/decks/options.sp", "/decks/inv_2.spice")
    assert deck.saves == ("v(a)", "v(y)", "v(far)")


def test_a_held_input_is_a_dc_source_at_its_level():
    # nand2_4's deck with A pulsed and B held at VDD, as decks.line_deck renders it
    fields = dict(FIELDS, cell=NAND, ports="A B VGND VNB VPB VPWR Y", held_title=", B held at VDD",
                  held_inputs="VHB B 0 {vdd}")
    deck = read_deck(session.render(TOPOLOGIES["t"], **fields), "t", {}, cells=[NAND])
    found = by_name(deck)
    assert (found["vhb"].plus, found["vhb"].minus, found["vhb"].waveform) == ("b", "0", elements.Dc(1.8))
    assert found["x1"].nodes == ("a", "b", "vgnd", "vnb", "vpb", "vpwr", "y")


def test_ltra_template_gives_a_lossless_line_in_si():
    found = by_name(template("ltra", length_mm=2))
    assert found["oline"] == elements.LosslessLine("oline", "y", "0", "far", "0", approx(3e-6), approx(1e-12),
                                                   approx(2e-3), 16)


def test_lumped_template_gives_the_line_capacitance():
    found = by_name(template("lumped", z0_ohm=500))
    assert found["cline"].farad == approx(100e-12 / 500)
    assert (found["crx"].a, found["crx"].farad) == ("y", approx(2e-15))
    assert not any(isinstance(element, elements.TLine) for element in found.values())


def test_pulse_and_pwl_values():
    deck = read_deck("title\nV1 a 0 PULSE(0, 1 1n 1n 2n 3n 10n)\nV2 b gnd PWL(0 0 1n 1 1n 1 3n {2*0.5-1})\n"
                     "V3 c 0 pulse (0 2 0 1p 1p)\n")
    pulse, pwl, step = (element.waveform for element in deck.elements)
    times = [0.5e-9, 1.5e-9, 3e-9, 6e-9, 8e-9, 11.5e-9]
    assert list(pulse.value(times)) == [approx(value) for value in (0.0, 0.5, 1.0, 0.5, 0.0, 0.5)]
    assert list(pwl.value([0.5e-9, 2e-9, 5e-9])) == [approx(0.5), approx(0.5), 0.0]
    assert deck.elements[1].minus == "0"
    assert (step.width_s, step.period_s) == (math.inf, 0.0) and step.value(1.0) == 2.0


def test_expressions_suffixes_comments_and_end():
    deck = read_deck("title\n.PARAM x={sqrt(4)*2^3 + max(1, 2) - abs(-1) + exp(0) + log(1) + 1k/1MEG}\n"
                     ".param y = {X*2.5p}\n"
                     "R1 a b 1k $ a comment\nC1 b 0 10fF ; another\nC2 b 0 0\nL1 a c {y}\n"
                     ".ic v(b)=0.5 V(C) = {x}\n.option gmin=1e-15\n.end\nI1 a 0 1\n")
    assert deck.params == {"x": approx(18.001), "y": approx(18.001 * 2.5e-12)}
    assert [element.name for element in deck.elements] == ["r1", "c1", "c2", "l1"]
    assert deck.elements[0].ohm == 1e3 and deck.elements[1].farad == approx(10e-15)
    assert deck.elements[2].farad == 0.0 and deck.elements[3].henry == approx(18.001 * 2.5e-12)
    assert deck.ic == {"b": 0.5, "c": approx(18.001)} and deck.options == ("gmin=1e-15",)


BASE = "title\n.param a=1\nR1 in 0 1k\n"

ERRORS = [
    ("I1 n 0 1m", "subset"),
    ("M1 d g s b nfet", "subset"),
    (".tran 1p 1n", ".tran"),
    ("R2 n 0 1x2", "not a number"),
    ("C2 n 0", "two nodes and a value"),
    ("V2 n 0 PULSE(0 1", "not closed"),
    ("V2 n 0 PULSE(0 1 0 0 1p)", "rise and fall"),
    ("V2 n 0 PWL(0 0 2n 1 1n 0)", "backwards"),
    ("R2 n 0 {a*nope}", "unknown parameter nope"),
    ("R2 n 0 {a/0}", "division by zero"),
    ("R2 n 0 {a +}", "cannot read"),
    ("R2 n 0 {1p5}", "cannot read"),
    ("R2 n 0 {__import__('os')}", "unknown function"),
    ("R2 n 0 0", "positive"),
    ("L2 n 0 {-a}", "positive"),
    ("C2 n 0 -1f", "negative"),
    ("T1 n 0 far 0 Z0=50", "no TD"),
    ("T1 n 0 far 0 Z0=50 TD=0", "positive"),
    ("T1 n 0 far 0 Z0=50 TD=1n NL=0.5", "not NL"),
    ("X2 n y sky130_fd_sc_hd__buf_8", INV),
    ("X2 n y sky130_fd_sc_hd__inv_2 w=1", "parameters"),
    ("O1 n 0 far 0 nomodel", "nomodel"),
    (".model lossless LTRA R=1 G=0 L=1 C=1 LEN=1", "lossless"),
    (".model lossless LTRA L=1 C=1", "no LEN"),
    (".model d1 D", "LTRA"),
    ("r1 n 0 2k", "already defined on line 3"),
    (".param b={c} c={2*b}", "loop"),
]


@pytest.mark.parametrize("line, message", ERRORS)
def test_error_names_its_line(line, message):
    with pytest.raises(DeckError, match="snippet line 4: ") as caught:
        read_deck(BASE + line + "\nC9 n 0 1f\n", "snippet", cells=[INV])
    assert message in str(caught.value)


def test_lossy_model_below_its_line_names_the_model_line():
    with pytest.raises(DeckError, match="line 5: .*lossy"):
        read_deck(BASE + "O1 n 0 far 0 lossy\n.model lossy LTRA(R=0, G=2 L=1 C=1 LEN=1)\n")


def test_continued_line_error_names_its_first_line():
    with pytest.raises(DeckError, match="deck line 4: .*not a number"):
        read_deck(BASE + "R2 n\n* between\n\n+ 0 1x2\n")


def test_override_naming_no_parameter_fails():
    with pytest.raises(DeckError, match="override nope names no .param"):
        read_deck(BASE, params={"nope": 1.0})
    with pytest.raises(DeckError, match="not a finite number"):
        read_deck(BASE, params={"a": math.nan})


def test_empty_deck_fails():
    with pytest.raises(DeckError, match="empty deck"):
        read_deck("  \n", "blank")
