"""OpenSTA's report_power of a three-state cell's A->Z against ngspice's energy per cycle at the same load on Z."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..disable_check import deck_results
from ..kit import UsherError
from ..spice.session import OPTIONS_FILE
from .dcalc_check import (DRIVE_ALLOWANCE_OHM, INSTANCE, LOADS_FF, MAX_STEP_PS, SLEW_PS, T_FIRST_PS, Z_ALLOWANCE_FF,
                          Conditions, error_over_bound, load_sections, run_decks, run_script)
from .power import INSTANCE_ROW

CLOCK_PERIOD_NS = 10.0
# transitions of the data pin per clock period
ACTIVITY = 0.2
DATA_PIN = "A"
ENABLE_PIN = "TE_B"
# energy bound, 5 % or this
BOUND_FLOOR_J = 0.5e-15
# Z must end each half of the cycle within this share of VDD of its rail, so that no charge is left out
SETTLE_SHARE = 0.01
POWER_MARK = re.compile(r"^usher-wave power (\S+)$")
MEASURES = ("rest_vpwr_a", "rest_vpb_a", "vpwr_c", "vpb_c", "z_high_v", "z_end_v")


@dataclass(frozen=True)
class EnergyComparison:
    load_ff: float
    internal_j: float
    switching_j: float
    ngspice_j: float

    @property
    def sta_j(self) -> float:
        return self.internal_j + self.switching_j

    @property
    def error_over_bound(self) -> float:
        return error_over_bound(self.sta_j, self.ngspice_j, BOUND_FLOOR_J)


def cycles_per_s() -> float:
    return ACTIVITY / (CLOCK_PERIOD_NS * 1e-9) / 2.0


def run_power(liberty: Path, netlist: Path, conditions: Conditions, folder: Path) -> str:
    return run_script(liberty, netlist, conditions, folder, "dcalc_energy.tcl", "sta_power.log", [
        f"set period {CLOCK_PERIOD_NS * 1e-9 / conditions.time_unit_s:.6g}",
        f"set activity {ACTIVITY:g}",
        f"set data_pin {DATA_PIN}",
        f"set enable_pin {ENABLE_PIN}"])


def sta_powers(output: str, conditions: Conditions, log: Path) -> dict:
    """report_power's internal and switching power of the instance by load in fF, in W."""
    sections = load_sections(output, POWER_MARK)
    expected = [f"{load_ff * 1e-15 / conditions.cap_unit_f:.6g}" for load_ff in LOADS_FF]
    if [load for load, _ in sections] != expected:
        raise UsherError(f"{log}: report_power ran at loads {' '.join(load for load, _ in sections) or 'none'}, "
                         f"not {' '.join(expected)}")
    found = {}
    for load_ff, (load, text) in zip(LOADS_FF, sections):
        rows = []
        for line in text.splitlines():
            match = INSTANCE_ROW.match(line)
            if match and match.group(5) == INSTANCE:
                rows.append((float(match.group(1)), float(match.group(2))))
            elif line.strip() and not re.match(r"^[\s\-]*$|^\s*(Internal|Power)\b", line):
                raise UsherError(f"{log}: unread line of report_power at set_load {load}: {line.strip()}")
        if len(rows) != 1:
            raise UsherError(f"{log}: report_power at set_load {load} gives {len(rows) or 'no'} rows of {INSTANCE}, "
                             "not one")
        internal_w, switching_w = rows[0]
        if not (math.isfinite(internal_w) and math.isfinite(switching_w)):
            raise UsherError(f"{log}: report_power at set_load {load} gives a power that is not finite")
        found[load_ff] = {"internal_w": internal_w, "switching_w": switching_w}
    return found


def deck_values(conditions: Conditions, cell: str, corner: str, models: Path, section: str, netlist: Path,
                load_ff: float) -> dict:
    ramp_ps = SLEW_PS * conditions.ramp_over_slew
    settle_ps = 10.0 * math.ceil((500.0 + 3.0 * DRIVE_ALLOWANCE_OHM * (load_ff + Z_ALLOWANCE_FF) * 1e-3) / 10.0)
    t_end_ps = T_FIRST_PS + 2.0 * (ramp_ps + settle_ps)
    return dict(cell=cell, corner=corner, models=models, section=section, options=OPTIONS_FILE,
                netlist=netlist.resolve(), temp_c=f"{conditions.temp_c:g}", vdd_v=f"{conditions.vdd_v:g}",
                slew_ps=f"{SLEW_PS:g}", ramp_over_slew=repr(conditions.ramp_over_slew), load_ff=f"{load_ff:g}",
                t_first_ps=f"{T_FIRST_PS:g}", t_hold_ps=f"{settle_ps:g}", t_step_ps="1",
                t_stop_ps=f"{t_end_ps + 10.0:.10g}", t_end_s=f"{t_end_ps * 1e-12:.10g}",
                t_rest_s=f"{T_FIRST_PS / 2.0 * 1e-12:g}",
                t_high_s=f"{(T_FIRST_PS + ramp_ps + settle_ps - 1.0) * 1e-12:.10g}",
                t_max_step_ps=f"{min(MAX_STEP_PS, ramp_ps / 50.0):.6g}")


def cycle_energy(output: str, deck: Path, log: Path, values: dict) -> dict:
    """The supplies' energy over the cycle less the leakage before the first edge over the same time, in J."""
    found = deck_results(output, deck, log, MEASURES)
    vdd_v, t_end_s = float(values["vdd_v"]), float(values["t_end_s"])
    if found["z_high_v"] < (1.0 - SETTLE_SHARE) * vdd_v or found["z_end_v"] > SETTLE_SHARE * vdd_v:
        raise UsherError(f"{deck}: Z stood at {found['z_high_v']:.4f} V before A fell and at {found['z_end_v']:.4f} V "
                         f"at the end, not within {100 * SETTLE_SHARE:g} % of VDD of its rails")
    # a supply that delivers current reads negative
    leakage_j = -vdd_v * (found["rest_vpwr_a"] + found["rest_vpb_a"]) * t_end_s
    supply_j = -vdd_v * (found["vpwr_c"] + found["vpb_c"])
    return {**found, "supply_j": supply_j, "leakage_j": leakage_j, "cycle_j": supply_j - leakage_j}


def energy_comparisons(powers: dict, ngspice: dict) -> list[EnergyComparison]:
    per_cycle = cycles_per_s()
    return [EnergyComparison(load_ff, powers[load_ff]["internal_w"] / per_cycle,
                             powers[load_ff]["switching_w"] / per_cycle, ngspice[load_ff]["cycle_j"])
            for load_ff in LOADS_FF]


def energy_check(liberty: Path, netlist: Path, top: Path, conditions: Conditions, cell: str, corner, kit,
                 folder: Path) -> list[EnergyComparison]:
    powers = sta_powers(run_power(liberty, top, conditions, folder), conditions, folder / "sta_power.log")
    decks = {load_ff: deck_values(conditions, cell, corner.name, kit.models, corner.model_section, netlist, load_ff)
             for load_ff in LOADS_FF}
    return energy_comparisons(powers, run_decks(decks, folder, "dcalc_energy.sp", cycle_energy))
