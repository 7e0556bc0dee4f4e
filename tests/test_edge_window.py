"""An edge's window on made-up waveforms: it ends once the input, the output and the supply current have settled."""
from __future__ import annotations

from types import SimpleNamespace

import numpy as np
import pytest

from usher_wave import grid, points
from usher_wave.measure import MeasureError

NS = 1e-9
VDD = 1.8
TIME_S = np.linspace(0.0, 10 * NS, 20001)
START_S, END_S = 0.1 * NS, 10 * NS


def ramp(start_s: float, end_s: float) -> np.ndarray:
    return VDD * np.clip((TIME_S - start_s) / (end_s - start_s), 0.0, 1.0)


def falling_output(start_s: float, tau_s: float) -> np.ndarray:
    return np.where(TIME_S < start_s, VDD, VDD * np.exp(-(TIME_S - start_s) / tau_s))


def triangle_a(start_s: float, end_s: float, peak_a: float) -> np.ndarray:
    middle_s = (start_s + end_s) / 2
    return peak_a * np.clip(1 - np.abs(TIME_S - middle_s) / (middle_s - start_s), 0.0, None)


def tail_a(start_s: float, tau_s: float, peak_a: float) -> np.ndarray:
    return np.where(TIME_S < start_s, 0.0, peak_a * np.exp(-(TIME_S - start_s) / tau_s))


def vectors(v_in, v_out, supply_a) -> dict:
    # a supply that delivers current reads negative
    zero = np.zeros_like(TIME_S)
    return {"time": TIME_S, "v(A)": v_in, "v(Y)": v_out, "i(vpwr)": -supply_a, "i(vpb)": zero, "i(vq)": zero,
            "i(va)": zero}


def window(tt_header, found: dict, rest_a: float = 0.0) -> dict:
    return points.edge_figures(found, tt_header, "A", "Y", "rise", "fall", START_S, END_S, rest_a)


def test_window_covers_a_slow_input_ramp(tt_header):
    # the output settles to 1e-4 of VDD by 0.8 + 0.05 x ln(1e4) = 1.26 ns, the supply current ends at 2 ns, and
    # the input ramp ends at 2.6 ns, within 1e-4 of VDD from 2.6 ns - 2.5 ns x 1e-4
    found = window(tt_header, vectors(ramp(0.1 * NS, 2.6 * NS), falling_output(0.8 * NS, 0.05 * NS),
                                      triangle_a(0.1 * NS, 2.0 * NS, 1e-3)))
    assert found["window_s"] == pytest.approx(2.5 * NS * (1 - 1e-4), rel=1e-4)
    # the whole triangle: 1.8 V x 1/2 x 1 mA x 1.9 ns
    assert found["supply_energy_j"] == pytest.approx(1.71e-12, rel=1e-4)


def test_window_waits_for_the_supply_current(tt_header):
    # a 1 mA tail of 0.3 ns comes within 1e-3 of its start after 0.3 ns x ln(1e3) = 2.072 ns, long after the
    # output's 1e-4 of VDD (0.46 ns)
    found = window(tt_header, vectors(ramp(0.1 * NS, 0.15 * NS), falling_output(0.15 * NS, 0.05 * NS),
                                      tail_a(0.15 * NS, 0.3 * NS, 1e-3)))
    assert found["window_s"] == pytest.approx(0.05 * NS + 0.3 * NS * np.log(1e3), rel=1e-3)
    # 1.8 V x 1 mA x 0.3 ns, less the 1e-3 left outside
    assert found["supply_energy_j"] == pytest.approx(0.54e-12 * (1 - 1e-3), rel=1e-4)


def test_window_waits_for_the_output(tt_header):
    # the output's 0.5 ns fall settles after 0.5 ns x ln(1e4) = 4.605 ns, long after the supply's 0.05 ns tail
    found = window(tt_header, vectors(ramp(0.1 * NS, 0.15 * NS), falling_output(0.15 * NS, 0.5 * NS),
                                      tail_a(0.15 * NS, 0.05 * NS, 1e-3)))
    assert found["window_s"] == pytest.approx(0.05 * NS + 0.5 * NS * np.log(1e4), rel=1e-3)


@pytest.mark.parametrize("plateau_a, ends_late", [(1.01e-6, True), (0.99e-6, False)])
def test_supply_current_just_either_side_of_the_band(tt_header, plateau_a, ends_late):
    # a 1 mA pulse over 0.1-0.5 ns, then a plateau until 4 ns: the band is 1e-3 of the 1 mA excursion
    plateau = (TIME_S > 0.6 * NS) & (TIME_S < 4 * NS)
    supply_a = triangle_a(0.1 * NS, 0.5 * NS, 1e-3) + np.where(plateau, plateau_a, 0.0)
    found = window(tt_header, vectors(ramp(0.1 * NS, 0.15 * NS), falling_output(0.15 * NS, 0.05 * NS), supply_a))
    if ends_late:
        assert found["window_s"] == pytest.approx(3.9 * NS, abs=0.001 * NS)
    else:
        assert found["window_s"] < 0.61 * NS


def test_supply_current_settles_to_the_state_it_leaves(tt_header):
    # 2 uA flows once the edge is over, twice the band
    supply_a = tail_a(0.15 * NS, 0.05 * NS, 1e-3) + np.where(TIME_S > 0.15 * NS, 2e-6, 0.0)
    found = vectors(ramp(0.1 * NS, 0.15 * NS), falling_output(0.15 * NS, 0.05 * NS), supply_a)
    assert window(tt_header, found, rest_a=2e-6)["window_s"] < 0.7 * NS
    with pytest.raises(MeasureError, match=r"not settled within 1e-06 A of 0 A by 1e-08 s"):
        window(tt_header, found, rest_a=0.0)


def test_a_rest_current_that_is_not_a_number_fails(tt_header):
    found = vectors(ramp(0.1 * NS, 0.15 * NS), falling_output(0.15 * NS, 0.05 * NS),
                    tail_a(0.15 * NS, 0.05 * NS, 1e-3))
    with pytest.raises(MeasureError, match="against a rest of nan A"):
        window(tt_header, found, rest_a=float("nan"))


def settled_figures(rise_window_s: float, fall_window_s: float) -> dict:
    return {"rise": {"transition_s": 50e-12, "window_s": rise_window_s},
            "fall": {"transition_s": 40e-12, "window_s": fall_window_s}}


@pytest.mark.parametrize("rise_window_s, fall_window_s", [(2 * NS, 1 * NS), (1 * NS, 2 * NS)])
def test_guess_allows_the_slower_edge_of_the_nearest_point(tt_header, rise_window_s, fall_window_s):
    runs = grid.ArcRuns(SimpleNamespace(header=tt_header), None, 100.0)
    runs.grid = {(100.0, 10.0): settled_figures(rise_window_s, fall_window_s),
                 (1500.0, 80.0): settled_figures(9 * NS, 9 * NS)}
    ramp_s = tt_header.ramp_s(100e-12)
    # 2 ns less the 100 ps point's ramp, half as long again; twice the load doubles it
    assert runs.guess(100.0, 10.0) == pytest.approx((40e-12, 50e-12, 1.5 * (2 * NS - ramp_s)), rel=1e-12)
    assert runs.guess(120.0, 20.0)[2] == pytest.approx(2 * 1.5 * (2 * NS - ramp_s), rel=1e-12)


# ten transitions of 200 ps and 300 ps are 2 and 3 ns
@pytest.mark.parametrize("slowest_s, settle_s, allowance_s", [
    (200e-12, 1.5 * NS, 2 * NS), (200e-12, 2.5 * NS, 2.5 * NS), (300e-12, 2.5 * NS, 3 * NS)])
def test_hold_takes_the_longer_of_ten_transitions_and_the_settling(tt_header, monkeypatch, slowest_s, settle_s,
                                                                  allowance_s):
    seen = []
    monkeypatch.setattr(points, "cached_run", lambda context, point, analysis, measure: seen.append(point) or {})
    points.pulse_run(SimpleNamespace(header=tt_header), "made up", [], 100.0, 10.0, 20e-12, slowest_s, {}, settle_s)
    ramp_s = tt_header.ramp_s(100e-12)
    assert seen[0]["t_hold_ps"] == pytest.approx((ramp_s + allowance_s + 100e-12) * 1e12, rel=1e-9)


def test_an_unsettled_run_is_held_three_times_as_long(tt_header, monkeypatch):
    seen = []

    def run(context, point, analysis, measure):
        seen.append(point)
        if len(seen) == 1:
            raise MeasureError("not settled within 1e-07 A of 0 A by 3e-09 s")
        return {}

    monkeypatch.setattr(points, "cached_run", run)
    points.pulse_run(SimpleNamespace(header=tt_header), "made up", [], 100.0, 10.0, 20e-12, 100e-12, {}, 2.5 * NS)
    ramp_ps = tt_header.ramp_s(100e-12) * 1e12
    assert [point["t_hold_ps"] for point in seen] == [pytest.approx(ramp_ps + 2600.0, rel=1e-9),
                                                      pytest.approx(ramp_ps + 7600.0, rel=1e-9)]
