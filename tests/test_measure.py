"""Measurements from vectors, on piecewise-linear waveforms worked by hand."""
from __future__ import annotations

import dataclasses

import numpy as np
import pytest

from usher_wave import measure
from usher_wave.kit import UsherError
from usher_wave.measure import MeasureError

VDD = 1.8
PS = 1e-12

# triangle: 0 V at 0, 1 V at 2 ps, 0 V at 4 ps
T_TRI = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * PS
V_TRI = np.array([0.0, 0.5, 1.0, 0.5, 0.0])


def ramp(t, t0, t1, v0, v1):
    """A linear ramp from v0 at t0 to v1 at t1, flat outside."""
    return np.interp(t, [t0, t1], [v0, v1])


def test_crossings_of_a_triangle():
    assert measure.crossings(T_TRI, V_TRI, 0.25, "rise") == pytest.approx([0.5 * PS], rel=1e-12)
    assert measure.crossings(T_TRI, V_TRI, 0.25, "fall") == pytest.approx([3.5 * PS], rel=1e-12)
    assert measure.crossings(T_TRI, V_TRI, 0.75, "rise") == pytest.approx([1.5 * PS], rel=1e-12)


def test_level_at_and_just_above_the_peak():
    assert measure.crossing_time(T_TRI, V_TRI, 1.0, "rise") == pytest.approx(2 * PS, rel=1e-12)
    assert measure.crossing_time(T_TRI, V_TRI, 1.0 - 1e-9, "rise") == pytest.approx(2 * PS, rel=1e-6)
    assert measure.crossings(T_TRI, V_TRI, 1.0 + 1e-9, "rise").size == 0
    with pytest.raises(MeasureError, match="no rise crossing"):
        measure.crossing_time(T_TRI, V_TRI, 1.0 + 1e-9, "rise")
    with pytest.raises(MeasureError, match="no fall crossing"):
        measure.crossing_time(T_TRI, V_TRI, -1e-9, "fall")


def test_after_and_before_just_around_a_crossing():
    t_x = 0.5 * PS
    assert measure.crossing_time(T_TRI, V_TRI, 0.25, "rise", after=t_x) == pytest.approx(t_x, rel=1e-12)
    assert measure.crossing_time(T_TRI, V_TRI, 0.25, "rise", after=t_x - 1e-18) == pytest.approx(t_x, rel=1e-12)
    with pytest.raises(MeasureError):
        measure.crossing_time(T_TRI, V_TRI, 0.25, "rise", after=t_x + 1e-18)
    assert measure.crossing_time(T_TRI, V_TRI, 0.25, "rise", before=t_x + 1e-18) == pytest.approx(t_x, rel=1e-12)
    with pytest.raises(MeasureError):
        measure.crossing_time(T_TRI, V_TRI, 0.25, "rise", before=t_x)


def test_first_crossing_after_the_bound_of_two():
    # two rising edges: 0.9 V crossed at 5 ps and at 25 ps; crossing_time takes the first at or after `after`
    t = np.array([0, 10, 20, 30, 40]) * PS
    v = np.array([0.0, 1.8, 0.0, 1.8, 0.0])
    assert measure.crossing_time(t, v, 0.9, "rise") == pytest.approx(5 * PS, rel=1e-12)
    assert measure.crossing_time(t, v, 0.9, "rise", after=6 * PS) == pytest.approx(25 * PS, rel=1e-12)
    assert measure.crossing_time(t, v, 0.9, "fall", after=16 * PS) == pytest.approx(35 * PS, rel=1e-12)


def test_unknown_edge_raises():
    with pytest.raises(MeasureError, match="edge must be"):
        measure.crossings(T_TRI, V_TRI, 0.5, "up")
    with pytest.raises(MeasureError, match="edge must be"):
        measure.transition(T_TRI, V_TRI, 1.0, "up", 20, 80)


T_EDGE = np.linspace(0.0, 200.0, 2001) * PS


def test_delay_input_rise_output_fall():
    v_in = ramp(T_EDGE, 10 * PS, 20 * PS, 0.0, VDD)      # 50 % at 15 ps
    v_out = ramp(T_EDGE, 25 * PS, 45 * PS, VDD, 0.0)     # 50 % at 35 ps
    delay_s = measure.delay(T_EDGE, v_in, v_out, VDD, "rise", "fall", 50, 50)
    assert delay_s == pytest.approx(20 * PS, rel=1e-9)
    # other thresholds: input 30 % at 13 ps, output 70 % (falling) at 31 ps
    delay_s = measure.delay(T_EDGE, v_in, v_out, VDD, "rise", "fall", 30, 70)
    assert delay_s == pytest.approx(18 * PS, rel=1e-9)
    # the swapped output edge does not exist here
    with pytest.raises(MeasureError, match="no rise crossing"):
        measure.delay(T_EDGE, v_in, v_out, VDD, "rise", "rise", 50, 50)


def test_delay_input_fall_output_rise():
    v_in = ramp(T_EDGE, 100 * PS, 140 * PS, VDD, 0.0)    # 50 % at 120 ps
    v_out = ramp(T_EDGE, 110 * PS, 190 * PS, 0.0, VDD)   # 50 % at 150 ps
    assert measure.delay(T_EDGE, v_in, v_out, VDD, "fall", "rise", 50, 50) == pytest.approx(30 * PS, rel=1e-9)


def test_negative_delay_at_a_slow_input():
    v_in = ramp(T_EDGE, 0 * PS, 100 * PS, 0.0, VDD)      # 50 % at 50 ps
    v_out = ramp(T_EDGE, 30 * PS, 34 * PS, VDD, 0.0)     # 50 % at 32 ps, before the input's
    assert measure.delay(T_EDGE, v_in, v_out, VDD, "rise", "fall", 50, 50) == pytest.approx(-18 * PS, rel=1e-9)


def test_delay_window_picks_the_edge_of_its_window():
    # a full pulse: A rises at 10-20 ps, falls at 110-120 ps; Y falls at 25-45 ps, rises at 130-170 ps
    v_in = ramp(T_EDGE, 10 * PS, 20 * PS, 0.0, VDD) - ramp(T_EDGE, 110 * PS, 120 * PS, 0.0, VDD)
    v_out = ramp(T_EDGE, 25 * PS, 45 * PS, VDD, 0.0) + ramp(T_EDGE, 130 * PS, 170 * PS, 0.0, VDD)
    first = measure.delay(T_EDGE, v_in, v_out, VDD, "rise", "fall", 50, 50, after=0.0, before=100 * PS)
    second = measure.delay(T_EDGE, v_in, v_out, VDD, "fall", "rise", 50, 50, after=100 * PS, before=200 * PS)
    assert (first, second) == (pytest.approx(20 * PS, rel=1e-9), pytest.approx(35 * PS, rel=1e-9))


def test_transition_fall_and_rise():
    v_fall = ramp(T_EDGE, 25 * PS, 45 * PS, VDD, 0.0)    # 0-100 % in 20 ps
    v_rise = ramp(T_EDGE, 50 * PS, 150 * PS, 0.0, VDD)   # 0-100 % in 100 ps
    assert measure.transition(T_EDGE, v_fall, VDD, "fall", 20, 80) == pytest.approx(12 * PS, rel=1e-9)
    assert measure.transition(T_EDGE, v_rise, VDD, "rise", 20, 80) == pytest.approx(60 * PS, rel=1e-9)
    assert measure.transition(T_EDGE, v_rise, VDD, "rise", 10, 90) == pytest.approx(80 * PS, rel=1e-9)
    assert measure.transition(T_EDGE, v_rise, VDD, "rise", 30, 70) == pytest.approx(40 * PS, rel=1e-9)
    # slew_derate_from_library: the library's transition times the derate is the measured time
    assert measure.transition(T_EDGE, v_fall, VDD, "fall", 20, 80, derate=0.5) == pytest.approx(24 * PS, rel=1e-9)
    for derate in (0.0, -0.5):
        with pytest.raises(MeasureError, match="not positive"):
            measure.transition(T_EDGE, v_fall, VDD, "fall", 20, 80, derate=derate)
    with pytest.raises(MeasureError):
        measure.transition(T_EDGE, v_fall, VDD, "rise", 20, 80)


def test_transition_gives_back_the_slew_of_the_header_ramp(tt_header):
    # 80 ps at 30/70 % with a derate of 0.5: 40 ps between the thresholds, a 100 ps ramp
    header_30_70 = dataclasses.replace(tt_header, slew_lower_threshold_pct_rise=30.0,
                                       slew_upper_threshold_pct_rise=70.0, slew_derate_from_library=0.5)
    assert header_30_70.ramp_s(80 * PS) == pytest.approx(100 * PS, rel=1e-12)
    for header in (tt_header, header_30_70):
        full_s = header.ramp_s(80 * PS)
        v = ramp(T_EDGE, 10 * PS, 10 * PS + full_s, 0.0, VDD)
        slew = measure.transition(T_EDGE, v, VDD, "rise", header.slew_lower_threshold_pct_rise,
                                  header.slew_upper_threshold_pct_rise, header.slew_derate_from_library)
        assert slew == pytest.approx(80 * PS, rel=1e-9)


@pytest.mark.parametrize("lower,upper", [(80, 20), (50, 50), (0, 80), (20, 100), (-1, 80), (20, 101)])
def test_transition_thresholds_out_of_order_or_range_raise(lower, upper):
    v = ramp(T_EDGE, 25 * PS, 45 * PS, 0.0, VDD)
    with pytest.raises(MeasureError, match="slew thresholds"):
        measure.transition(T_EDGE, v, VDD, "rise", lower, upper)


def test_transition_thresholds_just_inside_the_range():
    v = ramp(T_EDGE, 0 * PS, 100 * PS, 0.0, VDD)
    t = np.concatenate(([-1 * PS], T_EDGE))
    v = np.concatenate(([-0.01], v))  # starts below 0 V so that a 0.001 % threshold is crossed
    assert measure.transition(t, v, VDD, "rise", 1e-3, 50) == pytest.approx(49.999 * PS, rel=1e-6)


T_SET = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * PS


def test_settles_just_inside_the_band_at_the_end():
    # distances from 1.8 V: 1.8, 0.8, 0.1, 0.01, then 0.0001 (band 0.001)
    v = np.array([0.0, 1.0, 1.7, 1.79, 1.7999])
    # back within the band between 3 and 4 ps: 3 + (0.01 - 0.001) / (0.01 - 0.0001) ps
    expect = (3 + 0.009 / 0.0099) * PS
    assert measure.settle_time(T_SET, v, VDD, 1e-3) == pytest.approx(expect, rel=1e-9)
    v_edge = np.array([0.0, 1.0, 1.7, 1.79, VDD - 0.999e-3])
    assert measure.settle_time(T_SET, v_edge, VDD, 1e-3) == pytest.approx(
        (3 + 0.009 / (0.01 - 0.999e-3)) * PS, rel=1e-9)


def test_just_outside_the_band_at_the_end_raises():
    v = np.array([0.0, 1.0, 1.7, 1.79, VDD - 1.001e-3])
    with pytest.raises(MeasureError, match="not settled"):
        measure.settle_time(T_SET, v, VDD, 1e-3)
    # the same waveform settled at 4 ps is not settled by a window that ends at 3.5 ps
    v = np.array([0.0, 1.0, 1.7, 1.79, 1.7999])
    with pytest.raises(MeasureError, match="not settled"):
        measure.settle_time(T_SET, v, VDD, 1e-3, before=3.5 * PS)


def test_settle_time_after_the_last_excursion():
    # in the band at 1 ps, out again at 2 ps (a bump), back at 3 ps: settling is the later return
    v = np.array([0.0, 1.8, 1.81, 1.8, 1.8])
    assert measure.settle_time(T_SET, v, VDD, 1e-3) == pytest.approx((2 + 0.009 / 0.01) * PS, rel=1e-9)
    # and the other order: the larger excursion last
    v = np.array([1.81, 1.8, 1.85, 1.8, 1.8])
    assert measure.settle_time(T_SET, v, VDD, 1e-3) == pytest.approx((2 + 0.049 / 0.05) * PS, rel=1e-9)


def test_settle_time_never_outside_and_bad_bands():
    v = np.full(T_SET.size, VDD)
    assert measure.settle_time(T_SET, v, VDD, 1e-3, after=1 * PS) == pytest.approx(1 * PS, rel=1e-12)
    with pytest.raises(MeasureError, match="positive"):
        measure.settle_time(T_SET, v, VDD, 0.0)
    with pytest.raises(MeasureError, match="fewer than two samples"):
        measure.settle_time(T_SET, v, VDD, 1e-3, after=3.5 * PS)


# supply current ramping to 1 mA delivered (reads -1 mA) over 1 ns, held to 2 ns
T_I = np.array([0.0, 1.0, 2.0]) * 1e-9
I_SUPPLY = np.array([0.0, -1e-3, -1e-3])


def test_charge_and_supply_energy_sign_and_value():
    # from 0.5 to 1.5 ns: -(1 mA x (1 - 0.25) / 2 x 1 ns) - 1 mA x 0.5 ns = -0.875 pC
    q = measure.charge(T_I, I_SUPPLY, 0.5e-9, 1.5e-9)
    assert q == pytest.approx(-0.875e-12, rel=1e-12)
    energy = measure.supply_energy(T_I, I_SUPPLY, VDD, 0.5e-9, 1.5e-9)
    assert energy == pytest.approx(1.8 * 0.875e-12, rel=1e-12)
    assert energy > 0
    # a supply that takes current back reads positive and gives negative energy
    assert measure.supply_energy(T_I, -I_SUPPLY, VDD, 0.0, 2e-9) == pytest.approx(-1.8 * 1.5e-12, rel=1e-12)
    assert measure.integral(T_I, I_SUPPLY, 1e-9, 1e-9) == 0.0


@pytest.mark.parametrize("t0,t1", [(-1e-18, 1e-9), (1e-9, 2e-9 + 1e-18), (1.5e-9, 0.5e-9), (3e-9, 4e-9)])
def test_window_outside_the_run_raises(t0, t1):
    with pytest.raises(MeasureError, match="outside the run"):
        measure.charge(T_I, I_SUPPLY, t0, t1)


def test_window_at_the_ends_of_the_run():
    assert measure.charge(T_I, I_SUPPLY, 0.0, 2e-9) == pytest.approx(-1.5e-12, rel=1e-12)


def test_charge_over_swing():
    # 36 fC delivered (trapezoids of 9, 18 and 9 fC) over a 1.8 V swing: 20 fF, whichever the sign of
    # the current or of the swing
    t = np.array([0.0, 10.0, 20.0, 30.0]) * PS
    i = np.array([0.0, -1.8e-3, -1.8e-3, 0.0])
    q = measure.charge(t, i, 0.0, 30 * PS)
    assert q == pytest.approx(-36e-15, rel=1e-12)
    assert measure.charge_over_swing(t, i, VDD, 0.0, 30 * PS) == pytest.approx(20e-15, rel=1e-12)
    assert measure.charge_over_swing(t, -i, -VDD, 0.0, 30 * PS) == pytest.approx(20e-15, rel=1e-12)
    assert measure.charge_over_swing(t, i, 2 * VDD, 0.0, 30 * PS) == pytest.approx(10e-15, rel=1e-12)
    with pytest.raises(MeasureError, match="non-zero swing"):
        measure.charge_over_swing(t, i, 0.0, 0.0, 30 * PS)


def _calls(t, v):
    """Each measurement on (t, v), with a window and levels that would fit a good waveform."""
    return [
        lambda: measure.crossings(t, v, 0.5, "rise"),
        lambda: measure.crossing_time(t, v, 0.5, "rise"),
        lambda: measure.delay(t, v, v, 1.0, "rise", "rise", 50, 50),
        lambda: measure.transition(t, v, 1.0, "rise", 20, 80),
        lambda: measure.settle_time(t, v, 1.0, 0.1),
        lambda: measure.integral(t, v, 0.0, 1e-12),
        lambda: measure.charge_over_swing(t, v, 1.0, 0.0, 1e-12),
    ]


GARBLED = {
    "nan-value": (np.array([0.0, 1.0, 2.0, 3.0]) * PS, np.array([0.0, np.nan, 1.0, 1.0])),
    "inf-value": (np.array([0.0, 1.0, 2.0, 3.0]) * PS, np.array([0.0, np.inf, 1.0, 1.0])),
    "nan-time": (np.array([0.0, np.nan, 2.0, 3.0]) * PS, np.array([0.0, 0.5, 1.0, 1.0])),
    "unequal-lengths": (np.array([0.0, 1.0, 2.0, 3.0]) * PS, np.array([0.0, 0.5, 1.0])),
    "decreasing-time": (np.array([0.0, 2.0, 1.0, 3.0]) * PS, np.array([0.0, 0.5, 1.0, 1.0])),
    "single-sample": (np.array([0.0]), np.array([1.0])),
    "empty": (np.array([]), np.array([])),
    "two-dimensional": (np.zeros((2, 2)), np.zeros((2, 2))),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_vectors_raise(case):
    t, v = GARBLED[case]
    for call in _calls(t, v):
        with pytest.raises(MeasureError):
            call()


def test_measure_error_is_a_usher_error():
    assert issubclass(MeasureError, UsherError)
