"""Figures of one output edge of a line run, on piecewise-linear vectors whose figures are known by hand."""
from __future__ import annotations

from functools import partial

import numpy as np
import pytest

from usher_wave.line import figures
from usher_wave.measure import MeasureError

# pytest.approx also allows 1e-12 absolute, more than a picosecond or femtojoule figure can spare
approx = partial(pytest.approx, rel=1e-6, abs=0.0)

VDD = 1.8
PS = 1e-12
TIME_S = np.linspace(0.0, 1000 * PS, 1001)


def pwl(*points):
    """A waveform on TIME_S through (time in ps, value) corners, held flat past the last."""
    times, values = zip(*points)
    return np.interp(TIME_S, np.array(times) * PS, values)


def triangle(start_ps, apex_ps, end_ps, peak):
    return pwl((0, 0.0), (start_ps, 0.0), (apex_ps, peak), (end_ps, 0.0))


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_gate_ramp_reads_the_full_ramp_from_its_20_80_time(edge):
    # 0 to VDD over 300..500 ps
    ramp = pwl((0, 0.0), (300, 0.0), (500, VDD))
    gate_v = ramp if edge == "rise" else VDD - ramp
    ramp_figures = figures.gate_ramp(TIME_S, gate_v, VDD, edge, 0.0, TIME_S[-1])
    assert ramp_figures["tr_s"] == approx(200 * PS)
    assert ramp_figures["ramp_start_s"] == approx(300 * PS)
    assert ramp_figures["gate_t50_s"] == approx(400 * PS)
    assert ramp_figures["gate_edge"] == edge


def steps(edges) -> np.ndarray:
    """From 0 V, a 1 ps step to each (time in ps, level)."""
    points, level = [(0, 0.0)], 0.0
    for time_ps, new_level in edges:
        points += [(time_ps, level), (time_ps + 1, new_level)]
        level = new_level
    return pwl(*points)


def test_staircase_samples_sit_mid_plateau_and_stop_before_the_window_end():
    # origin 50 ps, T0 100 ps: near plateaus (2n + 1) x 0.1 V from 50 + 2n x 100 ps, far plateaus
    # 2n x 0.1 V from 50 + (2n - 1) x 100 ps
    near_v = steps([(50 + 2 * n * 100, (2 * n + 1) * 0.1) for n in range(5)])
    far_v = steps([(50 + (2 * n + 1) * 100, 2 * (n + 1) * 0.1) for n in range(5)])
    # near at 50 + 100, 350, 550, 750 ps; far at 50 + 200, 450, 650, 850 ps
    kept = figures.staircase_samples(TIME_S, near_v, far_v, 50 * PS, 100 * PS, 750 * PS + 1e-15)
    assert kept["near_sample_times_s"] == approx(np.array([100, 300, 500, 700]) * PS)
    assert kept["near_samples_v"] == approx([0.1, 0.3, 0.5, 0.7])
    assert kept["far_sample_times_s"] == approx(np.array([200, 400, 600]) * PS)
    assert kept["far_samples_v"] == approx([0.2, 0.4, 0.6])
    dropped = figures.staircase_samples(TIME_S, near_v, far_v, 50 * PS, 100 * PS, 750 * PS - 1e-15)
    assert dropped["near_samples_v"] == approx([0.1, 0.3, 0.5])
    assert dropped["far_samples_v"] == approx([0.2, 0.4, 0.6])
    with pytest.raises(MeasureError, match="T0 must be positive"):
        figures.staircase_samples(TIME_S, near_v, far_v, 50 * PS, 0.0, 750 * PS)


def test_plateau_margin_stops_after_the_first_plateau_past_half_vdd():
    # |0.3 - 0.9| = 0.6 and |0.85 - 0.9| = 0.05; 1.4 is past 0.9, so 0.91 after it is left out
    assert figures.plateau_margin([0.3, 0.85, 1.4, 0.91], VDD, "rise") == approx(0.05)
    assert figures.plateau_margin([0.3, 0.6, 0.92], VDD, "rise") == approx(0.02)
    assert figures.plateau_margin([0.85, 0.3, 1.4], VDD, "rise") == approx(0.05)
    assert figures.plateau_margin([0.3, 1.4, 0.85], VDD, "rise") == approx(0.5)
    assert figures.plateau_margin([1.5, 0.95, 0.4, 0.89], VDD, "fall") == approx(0.05)
    assert figures.plateau_margin([1.5, 0.4, 0.95], VDD, "fall") == approx(0.5)
    assert figures.plateau_margin([], VDD, "rise") is None


def test_overshoot_past_the_final_rail_in_its_own_sense():
    assert figures.overshoot(np.array([0.0, 1.0, 1.95, 1.8]), VDD, "rise") == approx(0.15)
    assert figures.overshoot(np.array([1.8, 0.5, -0.07, 0.0]), VDD, "fall") == approx(0.07)
    assert figures.overshoot(np.array([0.0, 1.8]), VDD, "rise") == 0.0
    assert figures.overshoot(np.array([1.8, 0.0]), VDD, "fall") == 0.0
    # an undershoot below 0 V is no overshoot of a rise, and the other way round
    assert figures.overshoot(np.array([-0.2, 1.8]), VDD, "rise") == 0.0
    assert figures.overshoot(np.array([-0.2, 1.8]), VDD, "fall") == approx(0.2)


def test_short_circuit_current_is_the_lesser_forward_current_of_the_two():
    # the pull-up leads, then the pull-down, and either conducting backwards counts as nothing
    pull_up_a = np.array([0.0, 10e-6, 40e-6, 20e-6, 0.0, -5e-6])
    pull_down_a = np.array([0.0, 30e-6, 15e-6, 25e-6, 5e-6, 3e-6])
    expected = [0.0, 10e-6, 15e-6, 20e-6, 0.0, 0.0]
    assert figures.short_circuit_current(pull_up_a, pull_down_a) == approx(expected)
    assert figures.short_circuit_current(pull_down_a, pull_up_a) == approx(expected)


def inverter_edge(out_edge: str, far_rings: bool) -> dict:
    """An inverting cell's output edge: the input and the gate switch against the output."""
    out_rise = {
        "in": pwl((0, VDD), (100, VDD), (140, 0.0)),
        "gate": pwl((0, VDD), (130, VDD), (230, 0.0)),
        "near": pwl((0, 0.0), (180, 0.0), (200, 0.6), (380, 0.6), (400, 1.5), (580, 1.5), (600, VDD)),
        "far": pwl((0, 0.0), (280, 0.0), (300, 1.2), (480, 1.2), (500, VDD), (680, VDD),
                   (700, VDD + 0.1 if far_rings else VDD), (720, VDD)),
    }
    small, large = triangle(150, 200, 250, 50e-6), triangle(150, 350, 550, 400e-6)
    vectors = {"time": TIME_S}
    if out_edge == "rise":
        vectors.update(out_rise, pull_up=large, pull_down=small)
    else:
        vectors.update({role: VDD - v for role, v in out_rise.items()}, pull_up=small, pull_down=large)
    # one level of fingers a side: the current through the network is the one at its rail
    vectors["pull_up_through"], vectors["pull_down_through"] = vectors["pull_up"], vectors["pull_down"]
    vectors["pull_up_terminal"] = vectors["pull_up"] * 1.1
    vectors["pull_down_terminal"] = vectors["pull_down"] * 1.1
    return vectors


@pytest.mark.parametrize("out_edge", ["rise", "fall"])
@pytest.mark.parametrize("far_rings", [False, True])
def test_edge_figures_by_hand(out_edge, far_rings):
    in_edge = "fall" if out_edge == "rise" else "rise"
    edge = figures.edge_figures(inverter_edge(out_edge, far_rings), VDD, in_edge, out_edge, 20 * PS, 1000 * PS,
                                100 * PS)
    assert edge["in_t50_s"] == approx(120 * PS)
    assert (edge["gate_t50_s"], edge["tr_s"]) == (approx(180 * PS), approx(100 * PS))
    # far 50 % on 280..300 ps at 295 ps, from the input's 120 ps
    assert edge["delay_s"] == approx(175 * PS)
    # 20 % (0.36 V) at 286 ps on the first step, 80 % (1.44 V) at 488 ps on the second
    assert edge["far_transition_s"] == approx(202 * PS)
    # within 18 mV of the rail: the near end from 580 + 20 x 0.282 / 0.3 ps, the far end from
    # 480 + 20 x 0.582 / 0.6 ps, or after its ring from 700 + 20 x 0.082 / 0.1 ps
    settle_ps = 716.4 if far_rings else 598.8
    assert edge["window_s"] == [20 * PS, approx(settle_ps * PS)]
    assert edge["far_overshoot_v"] == approx(0.1 if far_rings else 0.0)
    assert edge["near_overshoot_v"] == 0.0

    # origin 180 ps: near at 280, 480 (and 680 ps inside the longer window), far at 380, 580 ps
    near_v = np.array([0.6, 1.5, VDD][:3 if far_rings else 2])
    far_v = np.array([1.2, VDD])
    if out_edge == "fall":
        near_v, far_v = VDD - near_v, VDD - far_v
    assert edge["near_samples_v"] == approx(near_v)
    assert edge["far_samples_v"] == approx(far_v)
    assert edge["plateau_margin_v"] == approx(0.3)

    # the short-circuiting device is the pull-down on a rise and the pull-up on a fall: the 50 uA triangle
    # over 100 ps, against the driver's 400 uA over 400 ps
    assert edge["esc_j"] == approx(VDD * 0.5 * 50e-6 * 100 * PS)
    assert edge["esc_terminal_j"] == approx(1.1 * VDD * 0.5 * 50e-6 * 100 * PS)
    assert (edge["i_peak_a"], edge["t_peak_s"]) == (approx(50e-6), approx(200 * PS))
    if out_edge == "rise":
        assert edge["edyn_per_cycle_j"] == approx(VDD * (0.5 * 400e-6 * 400 * PS - 0.5 * 50e-6 * 100 * PS))
    else:
        assert "edyn_per_cycle_j" not in edge


def garbled(edit) -> dict:
    vectors = inverter_edge("rise", False)
    edit(vectors)
    return vectors


@pytest.mark.parametrize("edit, why", [
    (lambda v: v.pop("far"), "lacks the vectors far"),
    (lambda v: v.pop("pull_down_terminal"), "lacks the vectors pull_down_terminal"),
    (lambda v: v.pop("pull_up_through"), "lacks the vectors pull_up_through"),
    (lambda v: v["near"].__setitem__(400, np.nan), "non-finite"),
    (lambda v: v.update(pull_up=v["pull_up"][:-1]), "1000 samples against 1001 times"),
])
def test_garbled_vectors_fail_with_one_measure_error(edit, why):
    with pytest.raises(MeasureError, match=why) as caught:
        figures.edge_figures(garbled(edit), VDD, "fall", "rise", 20 * PS, 1000 * PS, 100 * PS)
    assert "\n" not in str(caught.value)


def test_the_short_circuit_comes_from_the_currents_through_the_networks_not_at_their_rails():
    # a stacked pull-down whose rail fingers also carry its stack node's charge: twice the 50 uA triangle at
    # the rail, the triangle itself through the whole network; E_sc takes the latter, E_dyn the pull-up's rail
    vectors = inverter_edge("rise", False)
    vectors["pull_down"] = 2 * vectors["pull_down_through"]
    edge = figures.edge_figures(vectors, VDD, "fall", "rise", 20 * PS, 1000 * PS, 100 * PS)
    assert edge["esc_j"] == approx(VDD * 0.5 * 50e-6 * 100 * PS)
    assert edge["edyn_per_cycle_j"] == approx(VDD * (0.5 * 400e-6 * 400 * PS - 0.5 * 50e-6 * 100 * PS))


def test_a_window_that_ends_before_the_line_settles_fails():
    # the near end reaches its last plateau at 600 ps
    with pytest.raises(MeasureError, match="not settled"):
        figures.edge_figures(inverter_edge("rise", False), VDD, "fall", "rise", 20 * PS, 590 * PS, 100 * PS)
