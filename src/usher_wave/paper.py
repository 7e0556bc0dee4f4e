"""Closed forms of "Dynamic and Short-Circuit Power of CMOS Gates Driving Lossless Transmission Lines",
one function per equation, named by its number."""
from __future__ import annotations

import math
import numbers
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from .kit import UsherError

# section II: the staircase, and every closed form of section III after it, take a full input ramp tr
# shorter than this many T0
RAMP_LIMIT_T0 = 2.0
# section III-B chooses 0.3 < lambda < 1.6 as the range of interest of eq. 14, 16, 19 and 20 ...
LAMBDA_OF_INTEREST = (0.3, 1.6)
# ... and its Table I and Fig. 8 set them against simulation from lambda 0.4 to 1.8
LAMBDA_SIMULATED = (0.4, 1.8)


@dataclass(frozen=True)
class Device:
    """One polarity of the switching stage in the alpha-power law: Pc*W/L, |Vt|, alpha, the linear-region
    constant Pv and the drawn width."""

    pc_w_over_l_a: float
    vt_v: float
    alpha: float
    pv: float
    w_um: float

    def __post_init__(self):
        for name in ("pc_w_over_l_a", "vt_v", "alpha", "pv", "w_um"):
            value = getattr(self, name)
            if not real_number(value) or not math.isfinite(value) or value <= 0:
                raise UsherError(f"driver fit: {name} must be a positive number, not {value!r}")


def real_number(value) -> bool:
    return isinstance(value, numbers.Real) and not isinstance(value, (bool, np.bool_))


def positive(name: str, value) -> float:
    if not real_number(value) or not math.isfinite(value) or value <= 0:
        raise UsherError(f"{name} must be positive and finite, not {value!r}")
    return float(value)


def i_sat_eq2(drive_v, pc_w_over_l_a: float, vt_v: float, alpha: float):
    """Pc*(W/L)*(|V_gs| - |Vt|)^alpha, zero at and below threshold; drive_v is |V_gs|."""
    overdrive_v = np.clip(np.asarray(drive_v, dtype=float) - vt_v, 0.0, None)
    return pc_w_over_l_a * overdrive_v ** alpha


def i_final_eq3(vdd_v: float, pc_w_over_l_a: float, vt_v: float, alpha: float) -> float:
    return float(i_sat_eq2(vdd_v, pc_w_over_l_a, vt_v, alpha))


def saturation_voltage(drive_v, vt_v: float, alpha: float, pv: float):
    """V_dsat = Pv*(|V_gs| - |Vt|)^(alpha/2), the edge of saturation, zero at and below threshold."""
    overdrive_v = np.clip(np.asarray(drive_v, dtype=float) - vt_v, 0.0, None)
    return pv * overdrive_v ** (alpha / 2.0)


def linear_conductance(drive_v, pc_w_over_l_a: float, vt_v: float, alpha: float, pv: float):
    """The linear region's conductance I_sat / V_dsat = (Pc*W/L / Pv)*(|V_gs| - |Vt|)^(alpha/2)."""
    overdrive_v = np.clip(np.asarray(drive_v, dtype=float) - vt_v, 0.0, None)
    return pc_w_over_l_a / pv * overdrive_v ** (alpha / 2.0)


def v_dsat(drive_v, device: Device):
    return saturation_voltage(drive_v, device.vt_v, device.alpha, device.pv)


def conductance_linear(drive_v, device: Device):
    return linear_conductance(drive_v, device.pc_w_over_l_a, device.vt_v, device.alpha, device.pv)


def ramp_slope_eq13(vdd_v: float, tr_s: float) -> float:
    """k of V_in = k*t, the full 0 to VDD ramp over tr."""
    return positive("VDD", vdd_v) / positive("tr", tr_s)


def initial_pulse_eq1(t_s, z0_ohm: float, driver: Device, vdd_v: float, tr_s: float):
    """P(t) = Z0*I_sat(t) for 0 <= t < 2*T0, with the driver's |V_gs| = k*t until it reaches VDD."""
    k = ramp_slope_eq13(vdd_v, tr_s)
    drive_v = np.clip(k * np.asarray(t_s, dtype=float), 0.0, vdd_v)
    return positive("Z0", z0_ohm) * i_sat_eq2(drive_v, driver.pc_w_over_l_a, driver.vt_v, driver.alpha)


def launched_wave(t_s, z0_ohm: float, driver: Device, vdd_v: float, tr_s: float):
    """P(t) of eq. 1 where the driver stays saturated, and eq. 24's linear-region solution where Z0*I_sat
    would leave it less than V_dsat; the two meet at the edge of saturation."""
    k = ramp_slope_eq13(vdd_v, tr_s)
    drive_v = np.clip(k * np.asarray(t_s, dtype=float), 0.0, vdd_v)
    saturated_v = initial_pulse_eq1(t_s, z0_ohm, driver, vdd_v, tr_s)
    edge_v = v_dsat(drive_v, driver)
    with np.errstate(invalid="ignore", divide="ignore"):
        linear_v = np.where(saturated_v > 0, vdd_v * saturated_v / (edge_v + saturated_v), 0.0)
    return np.where(saturated_v <= vdd_v - edge_v, saturated_v, linear_v)


def receiver_filter(t_s, voltage_v, z0_ohm: float, receiver_f: float):
    """The far end's capacitor fed through Z0, eq. 25 applied to any incident wave as a first-order lag."""
    t = np.asarray(t_s, dtype=float)
    voltage_v = np.asarray(voltage_v, dtype=float)
    if receiver_f == 0:
        return voltage_v.copy()
    time_constant_s = positive("Z0", z0_ohm) * positive("receiver capacitance", receiver_f)
    out = np.empty_like(voltage_v)
    out[0] = voltage_v[0]
    for i in range(1, t.size):
        decay = math.exp(-(t[i] - t[i - 1]) / time_constant_s)
        out[i] = voltage_v[i] + (out[i - 1] - voltage_v[i - 1]) * decay - \
            (voltage_v[i] - voltage_v[i - 1]) * time_constant_s / (t[i] - t[i - 1]) * (1.0 - decay)
    return out


def near_end_eq4(t_s, t0_s: float, pulse):
    """V_out(t) = P(t) + sum over i >= 1 of 2*P(t - 2*i*T0), while the driver stays saturated."""
    t = np.asarray(t_s, dtype=float)
    positive("T0", t0_s)
    total = pulse(t)
    reflections = int(np.max(t) // (2.0 * t0_s)) if t.size else 0
    for i in range(1, reflections + 1):
        total = total + 2.0 * np.where(t >= 2 * i * t0_s, pulse(t - 2 * i * t0_s), 0.0)
    return total


def far_end_open(t_s, t0_s: float, pulse):
    """The open far end, twice every wave that the near end launched one T0 before."""
    t = np.asarray(t_s, dtype=float)
    positive("T0", t0_s)
    total = np.zeros_like(t)
    launches = int(np.max(t) // (2.0 * t0_s)) + 1 if t.size else 0
    for i in range(launches):
        delay_s = (2 * i + 1) * t0_s
        total = total + 2.0 * np.where(t >= delay_s, pulse(t - delay_s), 0.0)
    return total


def plateau_eq5(n: int, z0_ohm: float, i_final_a: float) -> float:
    """The near end's plateau (2n+1)*Z0*I_final, which t = (2n+1)*T0 samples."""
    if not isinstance(n, (int, np.integer)) or isinstance(n, bool) or n < 0:
        raise UsherError(f"plateau index must be a whole number from 0, not {n!r}")
    return (2 * n + 1) * positive("Z0", z0_ohm) * positive("I_final", i_final_a)


def capacitance_line(t0_s: float, z0_ohm: float) -> float:
    """The line's total capacitance, T0/Z0."""
    return positive("T0", t0_s) / positive("Z0", z0_ohm)


def lumped_eq6(t_s, i_final_a: float, t0_s: float, z0_ohm: float):
    """V_out = I_final*t / (T0/Z0), a saturated driver charging the line's total capacitance."""
    return positive("I_final", i_final_a) * np.asarray(t_s, dtype=float) / capacitance_line(t0_s, z0_ohm)


def lumped_sample_eq7(n: int, i_final_a: float, t0_s: float, z0_ohm: float) -> float:
    """eq. 6 at t = (2n+1)*T0, equal to eq. 5."""
    if not isinstance(n, (int, np.integer)) or isinstance(n, bool) or n < 0:
        raise UsherError(f"sample index must be a whole number from 0, not {n!r}")
    return float(lumped_eq6((2 * n + 1) * t0_s, i_final_a, t0_s, z0_ohm))


def regime(tr_s: float, t0_s: float) -> str:
    """'line' while the full input ramp is shorter than 2*T0, else 'capacitance' (section II)."""
    return "line" if positive("tr", tr_s) < RAMP_LIMIT_T0 * positive("T0", t0_s) else "capacitance"


def of_interest(lambda_: float) -> bool:
    """Whether eq. 14, 16, 19 and 20 are used inside the range of lambda that section III-B states."""
    low, high = LAMBDA_OF_INTEREST
    return low < positive("lambda", lambda_) < high


def saturated_plateaus(z0_ohm: float, i_final_a: float, vdd_v: float, vdsat_v: float) -> list[float]:
    """eq. 5 for n = 0, 1, ... while the plateau leaves the driver at least V_dsat of headroom."""
    plateaus = []
    n = 0
    while True:
        level_v = plateau_eq5(n, z0_ohm, i_final_a)
        if level_v > vdd_v - vdsat_v:
            return plateaus
        plateaus.append(level_v)
        n += 1


def energy_dynamic_eq10(t0_s: float, z0_ohm: float, vdd_v: float, receiver_f: float = 0.0) -> float:
    """E_dyn per cycle = C*VDD^2 with C the line's T0/Z0 (eq. 9, 10), plus a receiver's capacitance."""
    if receiver_f < 0:
        raise UsherError(f"receiver capacitance must not be negative, not {receiver_f}")
    return (capacitance_line(t0_s, z0_ohm) + receiver_f) * positive("VDD", vdd_v) ** 2


def power_dynamic_eq11(energy_per_cycle_j: float, frequency_hz: float) -> float:
    return energy_per_cycle_j * positive("frequency", frequency_hz)


def short_circuit_saturated_eq14(t_s, short: Device, vdd_v: float, tr_s: float):
    """The short-circuiting device saturated, its |V_gs| = VDD - k*t."""
    k = ramp_slope_eq13(vdd_v, tr_s)
    drive_v = vdd_v - np.clip(k * np.asarray(t_s, dtype=float), 0.0, vdd_v)
    return i_sat_eq2(drive_v, short.pc_w_over_l_a, short.vt_v, short.alpha)


def output_eq15(t_s, driver: Device, short: Device, z0_ohm: float, vdd_v: float, tr_s: float):
    """The output's excursion from its starting rail, with the line seen as Z0 and the short-circuiting
    device in its linear region: the driver's current shared between Z0 and that device."""
    k = ramp_slope_eq13(vdd_v, tr_s)
    drive_v = np.clip(k * np.asarray(t_s, dtype=float), 0.0, vdd_v)
    driver_a = i_sat_eq2(drive_v, driver.pc_w_over_l_a, driver.vt_v, driver.alpha)
    conductance_s = conductance_linear(vdd_v - drive_v, short)
    z0 = positive("Z0", z0_ohm)
    return z0 * driver_a / (1.0 + conductance_s * z0)


def short_circuit_linear_eq16(t_s, driver: Device, short: Device, z0_ohm: float, vdd_v: float, tr_s: float):
    """The short-circuit current while the short-circuiting device is linear: its conductance times
    the output's excursion (eq. 15)."""
    k = ramp_slope_eq13(vdd_v, tr_s)
    drive_v = np.clip(k * np.asarray(t_s, dtype=float), 0.0, vdd_v)
    excursion_v = output_eq15(t_s, driver, short, z0_ohm, vdd_v, tr_s)
    return conductance_linear(vdd_v - drive_v, short) * excursion_v


def short_circuit_window(driver: Device, short: Device, vdd_v: float, tr_s: float) -> tuple[float, float]:
    """From the driver's threshold to the short-circuiting device's cut-off on the ramp."""
    k = ramp_slope_eq13(vdd_v, tr_s)
    start_s, end_s = driver.vt_v / k, (vdd_v - short.vt_v) / k
    if not end_s > start_s:
        raise UsherError(f"no short-circuit window: Vt {driver.vt_v:.3f} V and {short.vt_v:.3f} V add up to "
                         f"VDD {vdd_v:g} V or more")
    return start_s, end_s


def short_circuit_current(t_s, driver: Device, short: Device, z0_ohm: float, vdd_v: float, tr_s: float):
    """eq. 16 until it meets eq. 14, then eq. 14: the lesser of the two inside the window."""
    start_s, end_s = short_circuit_window(driver, short, vdd_v, tr_s)
    t = np.asarray(t_s, dtype=float)
    current = np.minimum(short_circuit_saturated_eq14(t, short, vdd_v, tr_s),
                         short_circuit_linear_eq16(t, driver, short, z0_ohm, vdd_v, tr_s))
    return np.where((t > start_s) & (t < end_s), current, 0.0)


def peak_short_circuit(driver: Device, short: Device, z0_ohm: float, vdd_v: float, tr_s: float) -> tuple:
    """(I_peak, t_peak), the largest value of the lesser of eq. 14 and eq. 16. Where eq. 16 still rises
    when the two meet this is their crossing, as the paper finds it; at small lambda eq. 16 turns down
    first and the peak lies before the crossing."""
    start_s, end_s = short_circuit_window(driver, short, vdd_v, tr_s)

    def lesser(t):
        return float(np.minimum(short_circuit_saturated_eq14(t, short, vdd_v, tr_s),
                                short_circuit_linear_eq16(t, driver, short, z0_ohm, vdd_v, tr_s)))

    grid = np.linspace(start_s, end_s, 2001)
    values = np.minimum(short_circuit_saturated_eq14(grid, short, vdd_v, tr_s),
                        short_circuit_linear_eq16(grid, driver, short, z0_ohm, vdd_v, tr_s))
    best = int(np.argmax(values))
    if values[best] <= 0:
        raise UsherError("eq. 14 and eq. 16 give no short-circuit current inside the window")
    low_s, high_s = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]

    def gap(t):
        return float(short_circuit_saturated_eq14(t, short, vdd_v, tr_s)
                     - short_circuit_linear_eq16(t, driver, short, z0_ohm, vdd_v, tr_s))

    if gap(low_s) > 0 >= gap(high_s):
        t_peak = brentq(gap, low_s, high_s, xtol=1e-18)
    else:
        found = minimize_scalar(lambda t: -lesser(t), bounds=(low_s, high_s), method="bounded",
                                options={"xatol": (end_s - start_s) * 1e-9})
        t_peak = float(found.x) if -found.fun >= values[best] else float(grid[best])
    return lesser(t_peak), float(t_peak)


def matching_factor_eq17(s_a_per_um: float, w_um: float, z0_ohm: float, vdd_v: float) -> float:
    """lambda = 2*S*W*Z0 / VDD; eq. 31 for the pull-up, eq. 32 for the pull-down."""
    return 2.0 * positive("S", s_a_per_um) * positive("W", w_um) * positive("Z0", z0_ohm) / positive("VDD", vdd_v)


def energy_from_area_eq18(area_c: float, vdd_v: float) -> float:
    return area_c * positive("VDD", vdd_v)


def energy_triangle_eq19(i_peak_a: float, vdd_v: float, vtn_v: float, vtp_v: float, tr_s: float,
                         kc: float = 1.0) -> float:
    """E_sc per transition = I_peak*tr/2*(VDD - Vtn - |Vtp|)*Kc: a triangle of height I_peak on the base
    (VDD - Vtn - |Vtp|)*tr/VDD, times VDD (eq. 18)."""
    swing_v = positive("VDD", vdd_v) - vtn_v - vtp_v
    if not swing_v > 0:
        raise UsherError(f"VDD - Vtn - |Vtp| is {swing_v:.4g} V: no short-circuit window")
    return positive("I_peak", i_peak_a) * positive("tr", tr_s) / 2.0 * swing_v * positive("Kc", kc)


def correction_factor_eq19(energy_measured_j: float, i_peak_a: float, vdd_v: float, vtn_v: float, vtp_v: float,
                           tr_s: float) -> float:
    """Kc that makes eq. 19 equal a measured E_sc; the paper calibrates it at lambda = 1."""
    return positive("measured E_sc", energy_measured_j) / energy_triangle_eq19(i_peak_a, vdd_v, vtn_v, vtp_v, tr_s)


def k_factor_eq20(i_peak_a: float, w_um: float) -> float:
    """K(lambda) = I_peak / W, in A/um."""
    return positive("I_peak", i_peak_a) / positive("W", w_um)


def power_short_circuit_eq21(i_peak_a: float, vdd_v: float, vtn_v: float, vtp_v: float, tr_s: float, kc: float,
                             frequency_hz: float) -> float:
    """P_sc of a symmetric gate, two triangles a cycle; the copy of the paper drops tr and Kc from this
    line, and eq. 23 puts them back."""
    return 2.0 * energy_triangle_eq19(i_peak_a, vdd_v, vtn_v, vtp_v, tr_s, kc) * positive("frequency", frequency_hz)


def power_dynamic_eq22(t0_s: float, z0_ohm: float, vdd_v: float, frequency_hz: float) -> float:
    return energy_dynamic_eq10(t0_s, z0_ohm, vdd_v) * positive("frequency", frequency_hz)


def ratio_eq23(k_a_per_um: float, lambda_: float, vdd_v: float, vtn_v: float, vtp_v: float, tr_s: float,
               t0_s: float, kc: float, s_a_per_um: float) -> float:
    """P_sc / P_dyn = K(lambda)*lambda*(VDD - Vtn - |Vtp|)/VDD * tr/T0 * Kc/(2*S), a symmetric gate."""
    swing_v = positive("VDD", vdd_v) - vtn_v - vtp_v
    return (positive("K", k_a_per_um) * positive("lambda", lambda_) * swing_v / vdd_v
            * positive("tr", tr_s) / positive("T0", t0_s) * positive("Kc", kc) / (2.0 * positive("S", s_a_per_um)))


def ratio_energies(energy_sc_rise_j: float, energy_sc_fall_j: float, energy_dynamic_cycle_j: float) -> float:
    """(E_sc,rise + E_sc,fall) / E_dyn per cycle, eq. 21 over eq. 22 for a gate whose edges differ."""
    for name, value in (("E_sc rise", energy_sc_rise_j), ("E_sc fall", energy_sc_fall_j)):
        if not real_number(value) or not math.isfinite(value) or value < 0:
            raise UsherError(f"{name} must be a finite energy of at least 0, not {value!r}")
    return (energy_sc_rise_j + energy_sc_fall_j) / positive("E_dyn per cycle", energy_dynamic_cycle_j)


def initial_step_eq24(z0_ohm: float, driver: Device, vdd_v: float) -> float:
    """V_initial where the driver's current at |V_gs| = VDD and |V_ds| = VDD - V_initial equals
    V_initial/Z0: Z0*I_final while saturated, the linear region's share of VDD beyond."""
    z0 = positive("Z0", z0_ohm)
    i_final_a = i_final_eq3(vdd_v, driver.pc_w_over_l_a, driver.vt_v, driver.alpha)
    edge_v = float(v_dsat(vdd_v, driver))
    if z0 * i_final_a <= vdd_v - edge_v:
        return z0 * i_final_a
    return vdd_v * z0 * i_final_a / (edge_v + z0 * i_final_a)


def receiver_eq25(t_s, initial_v: float, z0_ohm: float, receiver_f: float):
    """The far end's capacitor charged by a step V_initial through Z0: 2*V_initial*(1 - exp(-t/(Z0*C)))."""
    t = np.clip(np.asarray(t_s, dtype=float), 0.0, None)
    if receiver_f == 0:
        return np.full_like(t, 2.0 * initial_v)
    time_constant_s = positive("Z0", z0_ohm) * positive("receiver capacitance", receiver_f)
    return 2.0 * initial_v * (1.0 - np.exp(-t / time_constant_s))


def matching_eq26(driver: Device, z0_ohm: float, vdd_v: float) -> float:
    """Pc*(W/L)*(VDD - |Vt|)^alpha - VDD/(2*Z0), zero when the gate is matched."""
    return (i_final_eq3(vdd_v, driver.pc_w_over_l_a, driver.vt_v, driver.alpha)
            - positive("VDD", vdd_v) / (2.0 * positive("Z0", z0_ohm)))


def matched_width_eq27_28(vdd_v: float, z0_ohm: float, s_a_per_um: float) -> float:
    """W = VDD / (2*Z0*S); eq. 27 for the pull-up, eq. 28 for the pull-down."""
    return positive("VDD", vdd_v) / (2.0 * positive("Z0", z0_ohm) * positive("S", s_a_per_um))


def matched_z0_ohm(vdd_v: float, i_final_a: float) -> float:
    """The Z0 at which the cell as drawn has lambda = 1."""
    return positive("VDD", vdd_v) / (2.0 * positive("I_final", i_final_a))


def z0_for_lambda(lambda_: float, vdd_v: float, i_final_a: float) -> float:
    """eq. 17 solved for Z0: the cells are drawn at fixed widths, so lambda is swept through Z0."""
    return positive("lambda", lambda_) * matched_z0_ohm(vdd_v, i_final_a)
