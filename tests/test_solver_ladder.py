"""RC and RLC ladders in the solver: one RC section against its closed form, many RLC sections against the
lossless line they approach, and the ladder's parameters refused when garbled or missing."""
from __future__ import annotations

import math
from functools import partial
from pathlib import Path

import numpy as np
import pytest

from conftest import INV2
from usher_wave import measure
from usher_wave.kit import UsherError
from usher_wave.line import checks, decks, runs
from usher_wave.solver import deck as _deck
from usher_wave.solver import mna
from usher_wave.solver.elements import DeckError, GROUND, Deck, Pwl, Resistor, TLine, VoltageSource
from usher_wave.spice import session as _session

approx = partial(pytest.approx, abs=0.0)
LADDER = Path(__file__).parent / "cases" / "line" / "ladder_source.sp"
VDD = 1.8
T_STEP_S, RAMP_S = 20e-12, 10e-12


def ladder_deck(topology: str, sections: int, r_source_ohm: float, r_ohm_per_mm: float, l_nh_per_mm: float,
                c_ff_per_mm: float) -> str:
    return _session.render(str(LADDER.resolve()), topology=topology, sections=sections, r_source_ohm=r_source_ohm,
                           r_ohm_per_mm=r_ohm_per_mm, l_nh_per_mm=l_nh_per_mm, c_ff_per_mm=c_ff_per_mm,
                           ladder=decks.ladder_lines(topology, "NEAR", sections))


def ramp_into_rc(time_s, tau_s: float) -> np.ndarray:
    """The RC step response to a ramp of RAMP_S from T_STEP_S, by hand."""
    s = np.asarray(time_s) - T_STEP_S
    during = VDD / RAMP_S * (s - tau_s * (1 - np.exp(-s / tau_s)))
    after = VDD * (1 - tau_s / RAMP_S * (1 - np.exp(-RAMP_S / tau_s)) * np.exp(-(s - RAMP_S) / tau_s))
    return np.where(s <= 0, 0.0, np.where(s <= RAMP_S, during, after))


def test_ladder_lines_put_half_a_section_at_each_end():
    text = decks.ladder_lines("rlc", "Y", 3)
    assert text.splitlines() == [
        "CW0 Y 0 {c_section/2}",
        "RW1 Y M1 {r_section}", "LW1 M1 W1 {l_section}", "CW1 W1 0 {c_section}",
        "RW2 W1 M2 {r_section}", "LW2 M2 W2 {l_section}", "CW2 W2 0 {c_section}",
        "RW3 W2 M3 {r_section}", "LW3 M3 FAR {l_section}", "CW3 FAR 0 {c_section/2}"]
    assert decks.ladder_lines("rc", "Y", 1).splitlines() == ["CW0 Y 0 {c_section/2}", "RW1 Y FAR {r_section}",
                                                            "CW1 FAR 0 {c_section/2}"]


def test_one_rc_section_follows_the_closed_form_ramp_response():
    # a 1 mohm source leaves the near end on the ramp, so the far end charges C/2 through R: tau 50 ps
    text = ladder_deck("rc", 1, 1e-3, 1000.0, 1.0, 100.0)
    deck = _deck.read_deck(text, "one rc section")
    result = mna.transient(deck, 400e-12, 0.25e-12)
    tau_s = 1000.0 * 100e-15 / 2
    expected = ramp_into_rc(result.time_s, tau_s)
    assert np.max(np.abs(result.vector("v(far)") - expected)) < 1e-4 * VDD
    # 50 % at T_STEP_S + RAMP_S / 2 + tau ln 2 for a slow pole, here within a tenth of a picosecond
    crossing_s = measure.crossing_time(result.time_s, result.vector("v(far)"), VDD / 2, "rise", 0.0, 400e-12)
    hand_s = float(np.interp(VDD / 2, expected, result.time_s))
    assert crossing_s == approx(hand_s, abs=0.1e-12)


@pytest.mark.parametrize("tau_ps", [25.0, 100.0])
def test_the_closed_form_itself_is_continuous_and_reaches_the_rail(tau_ps):
    tau_s = tau_ps * 1e-12
    ends = ramp_into_rc([T_STEP_S + RAMP_S - 1e-18, T_STEP_S + RAMP_S + 1e-18, 1.0], tau_s)
    # the slope times 2e-18 s apart
    assert ends[0] == approx(ends[1], rel=1e-5)
    assert ends[2] == approx(VDD, rel=1e-12)


def test_many_rlc_sections_step_the_near_end_as_the_lossless_line_does():
    # 100 sections of a 50 ohm, 100 ps line driven through 50 ohm: the near end steps to VDD/2 for 2 T0
    z0_ohm, t0_s, sections = 50.0, 100e-12, 100
    l_nh, c_ff = z0_ohm * t0_s * 1e9, t0_s / z0_ohm * 1e15
    text = ladder_deck("rlc", sections, z0_ohm, 0.01, l_nh, c_ff)
    ladder = mna.transient(_deck.read_deck(text, "rlc ladder"), 320e-12, 0.2e-12)
    line = mna.transient(Deck("t line", "* t", {}, (
        VoltageSource("vin", "in", GROUND, Pwl((0.0, T_STEP_S, T_STEP_S + RAMP_S), (0.0, 0.0, VDD))),
        Resistor("rsource", "in", "near", z0_ohm),
        TLine("tline", "near", GROUND, "far", GROUND, z0_ohm, t0_s))), 320e-12, 0.2e-12)
    # the middle of the first plateau, a T0 after the ramp
    when_s = T_STEP_S + RAMP_S + t0_s
    line_v = float(np.interp(when_s, line.time_s, line.vector("v(near)")))
    ladder_v = float(np.interp(when_s, ladder.time_s, ladder.vector("v(near)")))
    assert line_v == approx(VDD / 2, rel=1e-3)
    assert ladder_v == approx(line_v, rel=0.02)
    # and the far end of both doubles after T0
    far_s = T_STEP_S + RAMP_S + 1.5 * t0_s
    assert float(np.interp(far_s, ladder.time_s, ladder.vector("v(far)"))) == approx(VDD, rel=0.05)


def one_line(call, *args, match: str):
    with pytest.raises(UsherError, match=match) as caught:
        call(*args)
    assert "\n" not in str(caught.value)


@pytest.mark.parametrize("old, new, match", [
    ("sections=4", "sections=4x4", "'4x4' is not a number"),
    ("{r_ohm_per_mm*length_mm/sections}", "{r_ohm_per_mm*length_mm/sectons}", "unknown parameter sectons"),
    ("{r_ohm_per_mm*length_mm/sections}", "{r_ohm_per_mm*length_mm/}", "cannot read the expression"),
    ("r_ohm_per_mm=100.0 ", "", "unknown parameter r_ohm_per_mm"),
    ("c_ff_per_mm=20.0", "c_ff_per_mm=-20", "negative capacitance"),
])
def test_a_garbled_or_missing_ladder_parameter_fails_with_its_line(old, new, match):
    text = ladder_deck("rlc", 4, 50.0, 100.0, 1.0, 20.0)
    assert old in text
    one_line(_deck.read_deck, text.replace(old, new), "ladder", match=match)


def test_a_ladder_point_lacking_a_value_fails():
    one_line(runs.point_deck_values, "rlc", {"r_ohm_per_mm": 1.0, "c_ff_per_mm": 1.0, "length_mm": 1.0,
                                             "slew_ps": 20.0, "c_rx_ff": 2.0},
             match="a rlc line point lacks l_nh_per_mm")


@pytest.mark.parametrize("sections", [0, 2.5, 201, "8", True, None])
def test_a_section_count_outside_one_to_the_limit_fails(sections):
    one_line(decks.ladder_sections, "rc", sections, match="whole number from 1 to 200")


def test_only_ladders_take_sections():
    one_line(decks.ladder_sections, "t", 4, match="only the ladders")
    assert decks.ladder_sections("rlc", 200) == 200
    assert decks.ladder_sections("rc", 1.0) == 1
