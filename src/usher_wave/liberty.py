"""Liberty files of the characterised cells, in the units of the corner's shipped header."""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from .files import write_atomic
from .header import Header
from .kit import UsherError

GENERATOR = "usher-wave lib cells.txt --corner {corner} -o build/"
EDGES = ("rise", "fall")
ENERGY_FIGURES = ("supply_energy_j", "load_charge_c", "window_s")
PG_PINS = (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None), ("VPB", "nwell", None),
           ("VPWR", "primary_power", "VPB"))
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
NO_OWN = {"rise": 0.0, "fall": 0.0}


def quoted(text: str) -> str:
    return f'"{text}"'


def number(value: float) -> str:
    return f"{value:.7g}"


def row_text(values) -> str:
    return ", ".join(number(value) for value in values)


def table_shape(arc: dict, where: str) -> tuple[int, int]:
    slews, loads = arc.get("index_1_slew_ps"), arc.get("index_2_load_ff")
    if not slews or not loads:
        raise UsherError(f"{where}: the arc has no index_1_slew_ps or no index_2_load_ff")
    return len(slews), len(loads)


def figure_table(arc: dict, figure: str, edge: str, shape: tuple[int, int], where: str) -> np.ndarray:
    """One edge's table of a measured figure, checked to be slews x loads of finite numbers."""
    table = arc.get(figure)
    if not isinstance(table, dict) or edge not in table:
        raise UsherError(f"{where}: the arc has no {figure} table for the {edge} edge")
    try:
        lengths = sorted({len(row) for row in table[edge]})
    except TypeError:
        raise UsherError(f"{where}: {figure} is not a table of rows") from None
    if len(lengths) > 1:
        raise UsherError(f"{where}: {figure} has ragged rows of {' and '.join(map(str, lengths))} values")
    try:
        values = np.array(table[edge], dtype=float)
    except (TypeError, ValueError):
        raise UsherError(f"{where}: {figure} is not a table of numbers") from None
    if values.shape != shape:
        rows, columns = (values.shape + (0, 0))[:2]
        raise UsherError(f"{where}: {figure} is {rows} x {columns}, not {shape[0]} x {shape[1]} (slews x loads)")
    if not np.all(np.isfinite(values)):
        raise UsherError(f"{where}: {figure} holds a value that is not finite")
    return values


def leakage_of(leakage_w: dict, state: str, where: str) -> float:
    """Leakage power of an input state written as a `when`."""
    if not isinstance(state, str) or state not in leakage_w:
        raise UsherError(f"{where}: no leakage power for state {state!r} (states given: "
                         f"{', '.join(sorted(leakage_w)) or 'none'})")
    leakage = leakage_w[state]
    if not isinstance(leakage, (int, float)) or not math.isfinite(leakage):
        raise UsherError(f"{where}: the leakage power of state {state!r} is {leakage!r}, not a finite number")
    return leakage


def leakage_after(arc: dict, leakage_w: dict, edge: str, where: str, key: str = "state_after") -> float:
    """Leakage power of the input state that an output edge leaves behind."""
    states = arc.get(key)
    if not isinstance(states, dict) or edge not in states:
        raise UsherError(f"{where}: the arc gives no {key} for the {edge} edge")
    return leakage_of(leakage_w, states[edge], where)


def internal_energy_tables(arc: dict, leakage_w: dict, vdd: float, input_pin: str, energy_unit_j: float,
                           prefix: str = "", state_key: str = "state_after", own_capacitance_f: dict = NO_OWN,
                           load_share: bool = True):
    """rise_power and fall_power in energy_unit_j per grid point.

    With switching_power_split_model "true", each edge's entry is its supply energy less leakage over its
    window less half of VDD times the charge delivered to the load, and less half of C·VDD² of the output's
    own written capacitance where it is part of the net, so fall_power goes negative at large loads and
    rise_power + fall_power is the internal energy of one cycle. prefix "disable_" takes the disables that
    follow an arc's enables, which leave the output floating and so take no load share."""
    if not (energy_unit_j > 0 and math.isfinite(energy_unit_j)):
        raise UsherError(f"the energy unit {energy_unit_j!r} J is not a positive number")
    tables = {}
    for edge in EDGES:
        where = f"internal_power of related_pin {input_pin}, {prefix}{edge}_power"
        shape = table_shape(arc, where)
        leakage = leakage_after(arc, leakage_w, edge, where, state_key)
        energy, charge, window = (figure_table(arc, prefix + figure, edge, shape, where) for figure in ENERGY_FIGURES)
        own_j = 0.5 * own_capacitance_f[edge] * vdd ** 2
        load_j = 0.5 * vdd * np.abs(charge) if load_share else 0.0
        internal = (energy - leakage * window - load_j - own_j) / energy_unit_j
        tables[f"{edge}_power"] = internal.tolist()
    return tables


def toggle_energy(toggle: dict, leakage_w: dict, energy_unit_j: float) -> dict:
    """rise_power and fall_power of an input toggle that leaves the output still: supply energy less
    leakage over the window, per input edge."""
    out = {}
    for edge in EDGES:
        where = f"internal_power of pin {toggle.get('pin')} when {toggle.get('when')}, {edge}_power"
        leakage = leakage_after(toggle, leakage_w, edge, where)
        try:
            energy = np.array(toggle["supply_energy_j"][edge], dtype=float)
            window = np.array(toggle["window_s"][edge], dtype=float)
        except (KeyError, TypeError):
            raise UsherError(f"{where}: no table of supply energies and windows") from None
        except ValueError:
            raise UsherError(f"{where}: the supply energies or windows are not one row of numbers") from None
        if energy.shape != (len(toggle["index_1_slew_ps"]),) or window.shape != energy.shape:
            raise UsherError(f"{where}: {energy.size} energies for {len(toggle['index_1_slew_ps'])} slews")
        if not (np.all(np.isfinite(energy)) and np.all(np.isfinite(window))):
            raise UsherError(f"{where}: a value that is not finite")
        out[f"{edge}_power"] = ((energy - leakage * window) / energy_unit_j).tolist()
    return out


def pin_capacitance_f(pin: str, arcs: list[dict]) -> dict:
    """Input charge over swing of each input edge at the grid's middle slew and least load, from the first
    arc of the pin that has that edge."""
    out = {}
    for edge in EDGES:
        for arc in arcs:
            capacitance = arc.get("input_charge_over_swing_f", {})
            if arc["arc"]["related_pin"] != pin or edge not in capacitance:
                continue
            middle = len(arc["index_1_slew_ps"]) // 2
            out[edge] = capacitance[edge][middle][0]
            out[f"{edge}_slew_ps"] = arc["index_1_slew_ps"][middle]
            break
        else:
            raise UsherError(f"input pin {pin} has no timing arc with a {edge} edge to take its capacitance from")
    return out


def unit_lines(header: Header) -> list[str]:
    conditions = header.operating_conditions
    cap_value, cap_unit = header.capacitive_load_unit
    lines = [
        f"  time_unit : {quoted(header.time_unit)};",
        f"  voltage_unit : {quoted(header.voltage_unit)};",
        f"  current_unit : {quoted(header.current_unit)};",
        f"  leakage_power_unit : {quoted(header.leakage_power_unit)};",
        f"  pulling_resistance_unit : {quoted(header.pulling_resistance_unit)};",
        f"  capacitive_load_unit ({number(cap_value)}, {cap_unit});",
        f"  nom_process : {number(header.nom_process)};",
        f"  nom_temperature : {number(header.nom_temperature)};",
        f"  nom_voltage : {number(header.nom_voltage)};",
        f"  default_max_transition : {number(header.default_max_transition)};",
        f"  default_operating_conditions : {quoted(conditions['name'])};",
        f"  operating_conditions ({quoted(conditions['name'])}) {{",
        f"    process : {number(conditions['process'])};",
        f"    temperature : {number(conditions['temperature'])};",
        f"    voltage : {number(conditions['voltage'])};",
        f"    tree_type : {quoted(conditions['tree_type'])};",
        "  }",
    ]
    lines += [f"  {name} : {number(getattr(header, name))};" for name in (
        "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
        "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library")]
    lines.append(f"  switching_power_split_model : {quoted(header.switching_power_split_model)};")
    lines += [f"  voltage_map ({name}, {number(volts)});" for name, volts in header.voltage_map]
    return lines


def driver_waveform_lines(header: Header) -> list[str]:
    waveform = header.driver_waveform
    rows = ", \\\n".join(f'      "{", ".join(f"{value:.10g}" for value in row)}"' for row in waveform.times)
    return [
        '  lu_table_template ("driver_waveform_template") {',
        "    variable_1 : input_net_transition;",
        "    variable_2 : normalized_voltage;",
        f'    index_1 ("{row_text(range(1, len(waveform.slews) + 1))}");',
        f'    index_2 ("{row_text(range(1, len(waveform.voltages) + 1))}");',
        "  }",
        '  normalized_driver_waveform ("driver_waveform_template") {',
        f"    driver_waveform_name : {quoted(waveform.name)};",
        f'    index_1 ("{row_text(waveform.slews)}");',
        f'    index_2 ("{row_text(waveform.voltages)}");',
        "    values ( \\",
        rows + ");",
        "  }",
    ]


def template_lines(templates: list[tuple[int, int]]) -> list[str]:
    lines = []
    for slews in sorted({slews for slews, loads in templates if loads == 0}):
        lines += [
            f"  power_lut_template ({quoted(f'usher_power_in_{slews}')}) {{",
            "    variable_1 : input_transition_time;",
            f'    index_1 ("{row_text(range(1, slews + 1))}");',
            "  }",
        ]
    for slews, loads in sorted({(slews, loads) for slews, loads in templates if loads}):
        for group, name, variable in (
                ("lu_table_template", f"usher_delay_{slews}x{loads}", "input_net_transition"),
                ("power_lut_template", f"usher_power_{slews}x{loads}", "input_transition_time")):
            lines += [
                f"  {group} ({quoted(name)}) {{",
                f"    variable_1 : {variable};",
                "    variable_2 : total_output_net_capacitance;",
                f'    index_1 ("{row_text(range(1, slews + 1))}");',
                f'    index_2 ("{row_text(range(1, loads + 1))}");',
                "  }",
            ]
    return lines


def header_lines(header: Header, library_name: str, corner: str, templates: list[tuple[int, int]]) -> list[str]:
    lines = [
        f"/* Generated by usher-wave ({GENERATOR.format(corner=corner)}); do not edit.",
        "   Every table comes from the project's own ngspice runs on Magic extractions of the kit layout,",
        f"   at the conditions of the kit's shipped {corner} Liberty header, whose header this repeats. */",
        f"library ({quoted(library_name)}) {{",
        "  define(switching_power_split_model,library,string);",
        "  technology (cmos);",
        "  delay_model : table_lookup;",
    ]
    return lines + unit_lines(header) + driver_waveform_lines(header) + template_lines(templates)


def table_lines(kind: str, template: str, index_1, index_2, values, indent: str) -> list[str]:
    rows = ", \\\n".join(f'{indent}    "{row_text(row)}"' for row in values)
    return [
        f"{indent}{kind} ({quoted(template)}) {{",
        f'{indent}  index_1 ("{row_text(index_1)}");',
        f'{indent}  index_2 ("{row_text(index_2)}");',
        f"{indent}  values ( \\",
        rows + ");",
        f"{indent}}}",
    ]


def leakage_lines(leakage_w: dict, leakage_unit_w: float) -> list[str]:
    lines = [f"    cell_leakage_power : {number(sum(leakage_w.values()) / len(leakage_w) / leakage_unit_w)};"]
    for state in sorted(leakage_w):
        lines += ["    leakage_power () {",
                  f"      value : {number(leakage_w[state] / leakage_unit_w)};",
                  f"      when : {quoted(state)};",
                  "    }"]
    return lines


def pg_pin_lines() -> list[str]:
    lines = []
    for name, kind, bias in PG_PINS:
        lines += [f"    pg_pin ({quoted(name)}) {{", f"      pg_type : {kind};",
                  f"      voltage_name : {quoted(name)};"]
        if bias:
            lines.append(f"      related_bias_pin : {quoted(bias)};")
        if kind in ("pwell", "nwell"):
            lines.append("      physical_connection : device_layer;")
        lines.append("    }")
    return lines


def input_pin_lines(pin: str, result: dict, header: Header) -> list[str]:
    capacitance = pin_capacitance_f(pin, result["arcs"])
    cap_unit_f = header.cap_unit_f
    lines = [f"    pin ({quoted(pin)}) {{",
             "      direction : input;",
             f"      capacitance : {number((capacitance['rise'] + capacitance['fall']) / 2 / cap_unit_f)};",
             f"      rise_capacitance : {number(capacitance['rise'] / cap_unit_f)};",
             f"      fall_capacitance : {number(capacitance['fall'] / cap_unit_f)};",
             f"      max_transition : {number(header.default_max_transition)};",
             '      related_power_pin : "VPWR";',
             '      related_ground_pin : "VGND";']
    for toggle in result.get("still_toggles", []):
        if toggle["pin"] != pin:
            continue
        index_1 = [slew_ps * 1e-12 / header.time_unit_s for slew_ps in toggle["index_1_slew_ps"]]
        # capacitive_load_unit x voltage_unit^2, voltage_unit being 1V
        energy = toggle_energy(toggle, result["leakage_w"], header.cap_unit_f)
        lines += ["      internal_power () {", f"        when : {quoted(toggle['when'])};"]
        for name in ("rise_power", "fall_power"):
            lines += vector_lines(name, f"usher_power_in_{len(index_1)}", index_1, energy[name], "        ")
        lines.append("      }")
    return lines + ["    }"]


def vector_lines(kind: str, template: str, index_1, values, indent: str) -> list[str]:
    return [f"{indent}{kind} ({quoted(template)}) {{",
            f'{indent}  index_1 ("{row_text(index_1)}");',
            f'{indent}  values ("{row_text(values)}");',
            f"{indent}}}"]


def timing_head(arc: dict) -> list[str]:
    return ["      timing () {",
            f"        related_pin : {quoted(arc['arc']['related_pin'])};",
            f"        timing_sense : {arc['arc']['timing_sense']};",
            f"        timing_type : {arc['arc']['timing_type']};"]


def table_edge(name: str) -> str:
    return "rise" if "rise" in name else "fall"


def indices(arc: dict, header: Header, own_capacitance_f: dict) -> tuple[list[float], dict, str]:
    """index_1, and index_2 of each output edge: the load that the points were run with plus the output's own
    capacitance given for that edge, which OpenSTA adds to total_output_net_capacitance."""
    index_1 = [slew_ps * 1e-12 / header.time_unit_s for slew_ps in arc["index_1_slew_ps"]]
    index_2 = {edge: [(load_ff * 1e-15 + own_capacitance_f[edge]) / header.cap_unit_f
                      for load_ff in arc["index_2_load_ff"]] for edge in EDGES}
    return index_1, index_2, f"{len(index_1)}x{len(arc['index_2_load_ff'])}"


def arc_lines(arc: dict, leakage_w: dict, header: Header, data_pin: str = "",
              own_capacitance_f: dict = NO_OWN) -> list[str]:
    """The timing and internal_power groups of one combinational or three_state_enable arc."""
    related_pin = arc["arc"]["related_pin"]
    index_1, index_2, size = indices(arc, header, own_capacitance_f)
    lines = timing_head(arc)
    for name in DELAY_TABLES:
        values = [[value / header.time_unit_s for value in row] for row in arc["tables_s"][name]]
        lines += table_lines(name, f"usher_delay_{size}", index_1, index_2[table_edge(name)], values, "        ")
    lines.append("      }")

    # OpenSTA looks both power edges up at the net's larger load and books its switching on the larger of the
    # output's two capacitances, so the power tables take that one on either edge
    larger_f = max(own_capacitance_f.values())
    power_own_f = {edge: larger_f for edge in EDGES}
    _, power_index_2, _ = indices(arc, header, power_own_f)

    # capacitive_load_unit x voltage_unit^2, voltage_unit being 1V
    energy = internal_energy_tables(arc, leakage_w, header.vdd_v, related_pin, header.cap_unit_f,
                                    own_capacitance_f=power_own_f)
    if arc["arc"]["timing_type"] != "three_state_enable":
        lines += ["      internal_power () {", f"        related_pin : {quoted(related_pin)};"]
        for name in ("rise_power", "fall_power"):
            lines += table_lines(name, f"usher_power_{size}", index_1, power_index_2[table_edge(name)],
                                 energy[name], "        ")
        return lines + ["      }"]

    # an enable leaves the output at the data pin's level, and the disable after it is 1->Z (fall) when the
    # data pin is high and 0->Z (rise) when it is low; Z does not switch on a disable, so neither the load nor
    # Z's own capacitance gives up a share there
    disable = internal_energy_tables(arc, leakage_w, header.vdd_v, related_pin, header.cap_unit_f, "disable_",
                                     "disable_state_after", load_share=False)
    for when, enable_edge, disable_edge in ((data_pin, "rise", "fall"), (f"!{data_pin}", "fall", "rise")):
        tables = {f"{enable_edge}_power": energy[f"{enable_edge}_power"],
                  f"{disable_edge}_power": disable[f"{enable_edge}_power"]}
        lines += ["      internal_power () {", f"        related_pin : {quoted(related_pin)};",
                  f"        when : {quoted(when)};"]
        for name in ("rise_power", "fall_power"):
            lines += table_lines(name, f"usher_power_{size}", index_1, power_index_2[table_edge(name)],
                                 tables[name], "        ")
        lines.append("      }")
    return lines


def disable_lines(arc: dict, header: Header, own_capacitance_f: dict) -> list[str]:
    """A three_state_disable timing group: cell_rise 0->Z and cell_fall 1->Z, scalar transitions."""
    index_1, index_2, size = indices(arc, header, own_capacitance_f)
    lines = timing_head(arc)
    lines.append(f"        /* r_pull_ohm : {number(arc['r_pull_ohm'])} */")
    for name in ("cell_rise", "cell_fall"):
        values = [[value / header.time_unit_s for value in row] for row in arc["tables_s"][name]]
        lines += table_lines(name, f"usher_delay_{size}", index_1, index_2[table_edge(name)], values, "        ")
    for edge in EDGES:
        lines += [f'        {edge}_transition ("scalar") {{',
                  f'          values ("{number(arc["transition_s"][edge] / header.time_unit_s)}");',
                  "        }"]
    return lines + ["      }"]


def largest_capacitance(record: dict) -> dict:
    """The largest over the states: capacitance of the mean of rise and fall, as input pins take it, and
    rise and fall each on their own."""
    states = record.get("states") or {}
    if not states:
        raise UsherError("the three-state output has no capacitance with the driver off")
    return {"capacitance": max((state["rise"] + state["fall"]) / 2 for state in states.values()),
            "rise": max(state["rise"] for state in states.values()),
            "fall": max(state["fall"] for state in states.values())}


def written_capacitance_f(value_f: float, header: Header) -> float:
    """A capacitance as the Liberty file gives it back, rounded to its written digits."""
    return float(number(value_f / header.cap_unit_f)) * header.cap_unit_f


def output_pin_lines(result: dict, header: Header) -> list[str]:
    arcs = result["arcs"]
    max_capacitance_f = min(arc["max_capacitance"]["max_capacitance_ff"] for arc in arcs) * 1e-15
    own_capacitance_f = NO_OWN
    lines = [f"    pin ({quoted(result['output'])}) {{",
             "      direction : output;",
             f"      function : {quoted(result['function'])};"]
    if result.get("three_state"):
        try:
            capacitance = largest_capacitance(result.get("output_capacitance_f") or {})
        except UsherError as exc:
            raise UsherError(f"{result['cell']}: {exc}") from None
        cap_unit_f = header.cap_unit_f
        lines += [f"      three_state : {quoted(result['three_state'])};",
                  f"      capacitance : {number(capacitance['capacitance'] / cap_unit_f)};",
                  f"      rise_capacitance : {number(capacitance['rise'] / cap_unit_f)};",
                  f"      fall_capacitance : {number(capacitance['fall'] / cap_unit_f)};"]
        # the tables are indexed by the whole net, which holds Z's own capacitance beside the load they were
        # run with; the limit takes the smaller edge, so that neither edge's index runs out below it
        own_capacitance_f = {edge: written_capacitance_f(capacitance[edge], header) for edge in EDGES}
        max_capacitance_f += min(own_capacitance_f.values())
    lines += [f"      max_capacitance : {number(max_capacitance_f / header.cap_unit_f)};",
              '      related_power_pin : "VPWR";',
              '      related_ground_pin : "VGND";']
    data_pin = next((pin for pin in result["inputs"] if pin != result.get("three_state")), "")
    for arc in arcs:
        if arc["arc"]["timing_type"] == "three_state_disable":
            lines += disable_lines(arc, header, own_capacitance_f)
        else:
            lines += arc_lines(arc, result["leakage_w"], header, data_pin, own_capacitance_f)
    return lines + ["    }"]


def cell_lines(result: dict, header: Header) -> list[str]:
    """One characterised cell (the record of characterize.cell_result) as a Liberty cell group."""
    if header.voltage_unit.strip('"') != "1V":
        raise UsherError(f"voltage_unit {header.voltage_unit} is not 1V, which the energy unit assumes")
    lines = [f"  cell ({quoted(result['cell'])}) {{",
             f"    area : {number(result['area_um2'])};"]
    lines += leakage_lines(result["leakage_w"], header.leakage_unit_w)
    lines += ['    driver_waveform_rise : "ramp";', '    driver_waveform_fall : "ramp";']
    lines += pg_pin_lines()
    for pin in result["inputs"]:
        lines += input_pin_lines(pin, result, header)
    lines += output_pin_lines(result, header)
    lines.append("  }")
    return lines


def templates_of(results: list[dict]) -> list[tuple[int, int]]:
    """(slews, loads) of every table; loads 0 for the one-axis tables of input pins."""
    return ([(len(arc["index_1_slew_ps"]), len(arc["index_2_load_ff"])) for result in results
             for arc in result["arcs"]]
            + [(len(toggle["index_1_slew_ps"]), 0) for result in results for toggle in result.get("still_toggles", [])])


def library_text(results: list[dict], header: Header, library_name: str, corner: str) -> str:
    lines = header_lines(header, library_name, corner, templates_of(results))
    for result in results:
        lines += cell_lines(result, header)
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_libraries(results: list[dict], header: Header, corner: str, lib_dir: Path) -> dict:
    """LIB_DIR/CELL.lib for each cell and the merged usher_wave__CORNER.lib."""
    texts = {}
    for result in results:
        texts[lib_dir / f"{result['cell']}.lib"] = library_text(
            [result], header, f"usher_wave__{corner}__{result['cell']}", corner)
    texts[lib_dir / f"usher_wave__{corner}.lib"] = library_text(results, header, f"usher_wave__{corner}", corner)
    written = {}
    for path, text in texts.items():
        write_atomic(path, text)
        written[path.name] = path
    return written
