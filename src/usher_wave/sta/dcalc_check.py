"""OpenSTA's report_dcalc of a three-state cell against ngspice at the same external load on its output."""
from __future__ import annotations

import math
import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from ..disable_check import Group, cap_unit_f, deck_results, number, ramp_over_slew, time_unit_s
from ..files import write_atomic
from ..kit import UsherError
from ..spice.session import OPTIONS_FILE, render
from .power import quoted
from .synthesis import HERE, STA_LIMIT_S, run_tool, tool

SLEW_PS = 30.0
LOADS_FF = (1.0, 30.0)
# arc bound
BOUND_SHARE = 0.05
BOUND_FLOOR_S = 2e-12
TOP = "dcalc_top"
INSTANCE = "u1"
INPUT_PINS = ("A", "TE_B")
OUTPUT_PIN = "Z"
T_FIRST_PS = 100.0
# the deck does not know Z's own capacitance (about 6 fF), so the stop time allows 10 fF beside the load and a
# drive weaker than the cell's
Z_ALLOWANCE_FF = 10.0
DRIVE_ALLOWANCE_OHM = 10e3
MAX_STEP_PS = 0.5
NGSPICE_LIMIT_S = 600.0
# the deck's threshold levels by the header's attributes, each of a rise and a fall
LEVELS = {"input": "input_threshold_pct", "output": "output_threshold_pct", "lower": "slew_lower_threshold_pct",
          "upper": "slew_upper_threshold_pct"}
ARC_LINE = re.compile(r"^(\S+) ([\^v]) -> (\S+) (\^|v|0Z|1Z|Z0|Z1)$")
LOAD_MARK = re.compile(r"^usher-wave load (\S+)$")
VERSION_MARK = re.compile(r"^usher-wave sta (\S+)$", re.M)
REPORT_LINES = {"delay": re.compile(r"^Delay = (.*)$"), "slew": re.compile(r"^Slew = (.*)$"),
                "net_load": re.compile(r"^\|\s+total_output_net_capacitance = (.*)$")}


@dataclass(frozen=True)
class Arc:
    label: str
    name: str
    output_edge: str


# report_dcalc's label, the deck's instance and Z's edge
ARCS = (Arc("A ^ -> Z ^", "a_rise", "rise"), Arc("A v -> Z v", "a_fall", "fall"),
        Arc("TE_B v -> Z Z1", "enable_rise", "rise"), Arc("TE_B v -> Z Z0", "enable_fall", "fall"))
MEASURES = tuple(f"{arc.name}_{what}" for arc in ARCS for what in ("before_v", "delay_s", "thresholds_s"))


@dataclass(frozen=True)
class Conditions:
    """The library's units, supply, temperature and thresholds that both tools run at."""

    time_unit_s: float
    cap_unit_f: float
    vdd_v: float
    temp_c: float
    ramp_over_slew: float
    slew_derate: float
    pct: dict


@dataclass(frozen=True)
class Comparison:
    label: str
    quantity: str
    load_ff: float
    net_load_ff: float
    sta_s: float
    ngspice_s: float

    @property
    def error_over_bound(self) -> float:
        return error_over_bound(self.sta_s, self.ngspice_s)


def bound(ngspice: float, floor: float = BOUND_FLOOR_S) -> float:
    return max(BOUND_SHARE * abs(ngspice), floor)


def error_over_bound(sta: float, ngspice: float, floor: float = BOUND_FLOOR_S) -> float:
    return abs(sta - ngspice) / bound(ngspice, floor)


def worst(comparisons: list):
    """The comparison of the largest error over its bound."""
    if not comparisons:
        raise UsherError("no figure was compared")
    return max(comparisons, key=lambda comparison: comparison.error_over_bound)


def read_conditions(library: Group, where: str) -> Conditions:
    names = [f"{name}_{edge}" for name in LEVELS.values() for edge in ("rise", "fall")]
    pct = {name: number(library.attribute(name, where), name, where) for name in names}
    for name, value in pct.items():
        if not 0 < value < 100:
            raise UsherError(f"{where}: {name} is {value:g}, not within 0 to 100 %")
    for side in ("lower", "upper"):
        if pct[f"slew_{side}_threshold_pct_rise"] != pct[f"slew_{side}_threshold_pct_fall"]:
            raise UsherError(f"{where}: slew_{side}_threshold_pct_rise and _fall differ, and the dcalc deck ramps "
                             "both input edges alike")
    return Conditions(
        time_unit_s=time_unit_s(library, where), cap_unit_f=cap_unit_f(library, where),
        vdd_v=number(library.attribute("nom_voltage", where), "nom_voltage", where, positive=True),
        temp_c=number(library.attribute("nom_temperature", where), "nom_temperature", where),
        ramp_over_slew=ramp_over_slew(library, where),
        slew_derate=number(library.attribute("slew_derate_from_library", where), "slew_derate_from_library", where,
                           positive=True),
        pct=pct)


def cell_pins(library: Group, cell: str, where: str) -> tuple[list, list]:
    """The inputs and outputs of the cell, which must be A and TE_B driving Z as a three-state buffer."""
    cells = [group for group in library.children("cell") if group.names and group.names[0] == cell]
    if len(cells) != 1:
        raise UsherError(f"{where}: {len(cells) or 'no'} cell groups named {cell}, not one")
    inputs, outputs, found = [], [], {}
    for pin in cells[0].children("pin"):
        place = f"{where}: cell {cell} pin {' '.join(pin.names)}"
        if len(pin.names) != 1:
            raise UsherError(f"{place}: a pin group of {len(pin.names)} names, not one")
        direction = pin.attribute("direction", place)
        if direction == "input":
            inputs.append(pin.names[0])
        elif direction == "output":
            outputs.append(pin.names[0])
        found[pin.names[0]] = (pin, place)
    if sorted(inputs) != sorted(INPUT_PINS) or outputs != [OUTPUT_PIN]:
        raise UsherError(f"{where}: cell {cell} has inputs {' '.join(inputs) or 'none'} and outputs "
                         f"{' '.join(outputs) or 'none'}, not inputs A and TE_B and output Z")
    pin, place = found[OUTPUT_PIN]
    function, enable = pin.attribute("function", place), pin.attribute("three_state", place)
    if function.replace(" ", "").strip("()") != "A" or enable.replace(" ", "") != "TE_B":
        raise UsherError(f"{place}: function {function!r} and three_state {enable!r} are not A and TE_B, the "
                         "buffer that the dcalc deck drives")
    return inputs, outputs


def top_verilog(cell: str, inputs: list, outputs: list) -> str:
    ports = inputs + outputs
    lines = [f"module {TOP} ({', '.join(ports)});"]
    lines += [f"  input {pin};" for pin in inputs] + [f"  output {pin};" for pin in outputs]
    lines.append(f"  {cell} {INSTANCE} ({', '.join(f'.{pin}({pin})' for pin in ports)});")
    return "\n".join(lines + ["endmodule", ""])


def run_script(liberty: Path, netlist: Path, conditions: Conditions, folder: Path, script: str, log_name: str,
               settings: list) -> str:
    """OpenSTA on src/usher_wave/sta/SCRIPT, with the one instance's design and the settings set before it."""
    loads = [load_ff * 1e-15 / conditions.cap_unit_f for load_ff in LOADS_FF]
    run = write_atomic(folder / f"run_{Path(script).stem}.tcl", "\n".join([
        f"set liberty {quoted(str(Path(liberty).resolve()))}",
        f"set netlist {quoted(str(netlist.resolve()))}",
        f"set top {TOP}",
        f"set instance {INSTANCE}",
        f"set input_transition {SLEW_PS * 1e-12 / conditions.time_unit_s:.6g}",
        f"set loads [list {' '.join(f'{load:.6g}' for load in loads)}]",
        f"set to_pin {OUTPUT_PIN}",
        *settings,
        f"source {quoted(str(HERE / script))}", ""]))
    log = folder / log_name
    output = run_tool([tool("sta"), "-no_init", "-no_splash", "-exit", str(run)], log, "OpenSTA", STA_LIMIT_S,
                      folder)
    if "usher-wave done" not in output.splitlines():
        raise UsherError(f"OpenSTA stopped before the end of {script} ({log})")
    return output


def run_sta(liberty: Path, netlist: Path, conditions: Conditions, folder: Path) -> str:
    return run_script(liberty, netlist, conditions, folder, "dcalc_check.tcl", "sta.log",
                      [f"set from_pins [list {' '.join(INPUT_PINS)}]"])


def load_sections(output: str, marks: re.Pattern = LOAD_MARK) -> list[tuple[str, str]]:
    """(load as set_load took it, the report text after its mark) in the order of the log."""
    sections = []
    for line in output.splitlines():
        mark = marks.match(line)
        if mark:
            sections.append((mark.group(1), []))
        elif line == "usher-wave done":
            break
        elif sections:
            sections[-1][1].append(line)
    return [(load, "\n".join(lines)) for load, lines in sections]


def report_arcs(text: str, where: str) -> dict:
    """Delay, slew and total_output_net_capacitance of every compared arc of report_dcalc, in library units."""
    lines, label = {}, None
    for line in text.splitlines():
        arc = ARC_LINE.match(line.strip())
        if arc:
            label = line.strip()
            if label in lines:
                raise UsherError(f"{where}: report_dcalc gives arc {label} twice")
            lines[label] = {key: [] for key in REPORT_LINES}
            continue
        for key, pattern in REPORT_LINES.items():
            match = pattern.match(line.strip())
            if label and match:
                lines[label][key].append(match.group(1).strip())
    found = {}
    for arc in ARCS:
        if arc.label not in lines:
            raise UsherError(f"{where}: report_dcalc gives no arc {arc.label}")
        place = f"{where}: arc {arc.label}"
        values = {}
        for key, title in (("delay", "Delay"), ("slew", "Slew")):
            texts = lines[arc.label][key]
            if len(texts) != 1:
                raise UsherError(f"{place} has {len(texts) or 'no'} {title} lines, not one")
            values[key] = number(texts[0], title, place)
        loads = {number(text, "total_output_net_capacitance", place, positive=True)
                 for text in lines[arc.label]["net_load"]}
        if len(loads) != 1:
            raise UsherError(f"{place} gives {len(loads) or 'no'} values of total_output_net_capacitance, not one")
        values["net_load"] = loads.pop()
        found[arc.label] = values
    return found


def sta_arcs(output: str, conditions: Conditions, log: Path) -> dict:
    """report_dcalc's figures by load in fF, then arc label, in seconds and farads."""
    sections = load_sections(output)
    expected = [f"{load_ff * 1e-15 / conditions.cap_unit_f:.6g}" for load_ff in LOADS_FF]
    if [load for load, _ in sections] != expected:
        raise UsherError(f"{log}: report_dcalc ran at loads {' '.join(load for load, _ in sections) or 'none'}, "
                         f"not {' '.join(expected)}")
    found = {}
    for load_ff, (load, text) in zip(LOADS_FF, sections):
        arcs = report_arcs(text, f"{log} at set_load {load}")
        found[load_ff] = {label: {"delay": values["delay"] * conditions.time_unit_s,
                                  "slew": values["slew"] * conditions.time_unit_s,
                                  "net_load": values["net_load"] * conditions.cap_unit_f}
                          for label, values in arcs.items()}
    return found


def deck_values(conditions: Conditions, cell: str, corner: str, models: Path, section: str, netlist: Path,
                load_ff: float) -> dict:
    ramp_ps = SLEW_PS * conditions.ramp_over_slew
    rc_ps = DRIVE_ALLOWANCE_OHM * (load_ff + Z_ALLOWANCE_FF) * 1e-3
    t_stop_ps = 10.0 * math.ceil((T_FIRST_PS + ramp_ps + 500.0 + 3.0 * rc_ps) / 10.0)

    levels = {f"{key}_{edge}_v": f"{conditions.pct[f'{name}_{edge}'] / 100.0 * conditions.vdd_v:.10g}"
              for edge in ("rise", "fall") for key, name in LEVELS.items()}
    return dict(cell=cell, corner=corner, models=models, section=section, options=OPTIONS_FILE,
                netlist=netlist.resolve(), temp_c=f"{conditions.temp_c:g}", vdd_v=f"{conditions.vdd_v:g}",
                slew_ps=f"{SLEW_PS:g}", ramp_over_slew=repr(conditions.ramp_over_slew), load_ff=f"{load_ff:g}",
                t_first_ps=f"{T_FIRST_PS:g}", t_first_s=f"{T_FIRST_PS * 1e-12:g}", t_step_ps="1",
                t_stop_ps=f"{t_stop_ps:g}", t_max_step_ps=f"{min(MAX_STEP_PS, ramp_ps / 50.0):.6g}", **levels)


def check_levels(found: dict, vdd_v: float, deck: Path) -> None:
    """Z of every instance must sit at the rail opposite its output edge before the input moves."""
    for arc in ARCS:
        level_v = found[f"{arc.name}_before_v"]
        start_v = 0.0 if arc.output_edge == "rise" else vdd_v
        if abs(level_v - start_v) > 0.1 * vdd_v:
            raise UsherError(f"{deck}: Z of {arc.label} sat at {level_v:.3f} V before its input moved, not near "
                             f"{start_v:g} V")


def load_label(load_ff: float) -> str:
    return f"{load_ff:g}ff"


def run_decks(decks: dict, folder: Path, template: str, read_results, label=load_label) -> dict:
    """One `ngspice -b` a deck, all started at once; read_results(output, deck, log, values) of each by its key,
    a load in fF unless label names the decks otherwise."""
    stem = Path(template).stem
    started = {}
    try:
        for key, values in decks.items():
            name = f"{stem}_{label(key)}"
            deck = write_atomic(folder / f"{name}.sp", render(template, **values))
            try:
                process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdin=subprocess.DEVNULL,
                                           stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
            except FileNotFoundError:
                raise UsherError("ngspice is not on the PATH") from None
            started[key] = (deck, folder / f"{name}.log", process)

        deadline = time.monotonic() + NGSPICE_LIMIT_S
        found = {}
        for key, (deck, log, process) in started.items():
            try:
                stdout, stderr = process.communicate(timeout=max(deadline - time.monotonic(), 1.0))
            except subprocess.TimeoutExpired:
                raise UsherError(f"ngspice ran over {NGSPICE_LIMIT_S:g} s on {deck}") from None
            output = stdout + stderr
            log.write_text(output)
            found[key] = read_results(output, deck, log, decks[key])
            if process.returncode != 0:
                raise UsherError(f"ngspice exited {process.returncode} on {deck} (log {log})")
        return found
    finally:
        for _, _, process in started.values():
            if process.poll() is None:
                process.kill()
                process.wait()


def delay_results(output: str, deck: Path, log: Path, values: dict) -> dict:
    found = deck_results(output, deck, log, MEASURES)
    check_levels(found, float(values["vdd_v"]), deck)
    return found


def comparisons(sta: dict, ngspice: dict, slew_derate: float) -> list[Comparison]:
    found = []
    for load_ff in LOADS_FF:
        for arc in ARCS:
            figures = sta[load_ff][arc.label]
            measured = ngspice[load_ff]
            for quantity, ngspice_s in (("delay", measured[f"{arc.name}_delay_s"]),
                                        ("slew", measured[f"{arc.name}_thresholds_s"] / slew_derate)):
                found.append(Comparison(arc.label, quantity, load_ff, figures["net_load"] * 1e15,
                                        figures[quantity], ngspice_s))
    return found
