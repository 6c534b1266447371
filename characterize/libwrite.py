# Liberty text of the characterised latches

import re
from pathlib import Path

from characterize import config, measure
from characterize.waves import CharacterisationError

CURRENT_MODE_NOTE = """\
  /* Current-mode cells. Liberty cannot state these properties of their pins:
     - D/D_N and CLK/CLK_N are differential pairs that switch together. complementary_pin
       names the partner of D and CLK, and the timing arcs are written on the true pin only.
     - Q and Q_N are a differential pair pulled up to VCC by 100 ohm loads. Their swing is a
       few hundred mV below VCC (output_voltage), so a CMOS-style CV^2 switching power on the
       output nets overstates the energy that the loads take.
     - The tail current flows at all times. cell_leakage_power and leakage_power carry the
       cell's supply current times VCC, which is static power, not leakage.
     - VBR is the tail's bias from ph_ecl_tail_bias, not a logic input; its capacitance is the
       small-signal value at 1 GHz. IL, where a cell has it, takes the latch current from
       ph_ecl_latch_sink. The tables hold for 1.5 mA there (code 6, SEL 1000) from an ideal
       source, and IL's capacitance is the small-signal value at 1 GHz.
     - internal_power of a clock or data edge is written on Q only, because Q and Q_N switch
       together; Q_N carries none. */
"""


def number(value):
    return f"{value:.4g}"


def row(values, scale):
    return '"' + ", ".join(f"{value * scale:.4f}" for value in values) + '"'


def table(name, template, rows, scale, indent):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{", f"{pad}  values ({', '.join(row(values, scale) for values in rows)});", f"{pad}}}"]
    return lines


def area(root, settings, cell):
    """Area from the SIZE of the cell's LEF."""
    path = Path(root) / settings.lef.format(cell=cell)
    if not path.is_file():
        raise CharacterisationError(f"no LEF at {path}")
    match = re.search(r"(?m)^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text())
    if not match:
        raise CharacterisationError(f"{path}: no SIZE")
    return float(match[1]) * float(match[2])


def voltage_groups(settings, corner):
    """input_voltage and output_voltage groups for each distinct pair of levels, by pin."""
    inputs, outputs, by_pin = {}, {}, {}
    for cell in settings.cells:
        for latch in cell.latches:
            for pin in (latch.d, latch.d_n, latch.clk, latch.clk_n, latch.q, latch.q_n):
                low, high = (config.level(value, corner.vdd) for value in cell.levels[pin])
                output = pin in (latch.q, latch.q_n)
                groups = outputs if output else inputs
                name = f"{'ecl_out' if output else 'ecl_in'}_{low:.3f}_{high:.3f}".replace(".", "p")
                groups[name] = (low, high)
                by_pin[(cell.name, pin)] = name
    lines = []
    for name, (low, high) in inputs.items():
        lines += [f"  input_voltage ({name}) {{", f"    vil : {low:.4f};", f"    vih : {high:.4f};",
                  "    vimin : 0;", f"    vimax : {corner.vdd:g};", "  }"]
    for name, (low, high) in outputs.items():
        lines += [f"  output_voltage ({name}) {{", f"    vol : {low:.4f};", f"    voh : {high:.4f};",
                  "    vomin : 0;", f"    vomax : {corner.vdd:g};", "  }"]
    return lines, by_pin


def mean(values, what):
    if not values:
        raise CharacterisationError(f"no measurement of {what}")
    return sum(values) / len(values)


def input_pin(result, pin, complement, voltage, clock, timing):
    capacitances = result.capacitance
    rising = capacitances.get((pin, True), [])
    falling = capacitances.get((pin, False), [])
    lines = [f"    pin ({pin}) {{", "      direction : input;"]
    if clock:
        lines.append("      clock : true;")
    if complement:
        lines.append(f'      complementary_pin : "{complement}";')
    lines += [f"      input_voltage : {voltage};",
              f"      capacitance : {number(mean(rising + falling, pin) * 1e15)};",
              f"      rise_capacitance : {number(mean(rising, pin + ' rising') * 1e15)};",
              f"      fall_capacitance : {number(mean(falling, pin + ' falling') * 1e15)};"]
    return lines + timing + ["    }"]


def constraint_groups(settings, result):
    latch, lines = result.latch, []
    for test, timing_type in (("setup", "setup_falling"), ("hold", "hold_falling")):
        lines += ["      timing () {", f'        related_pin : "{latch.clk}";', f"        timing_type : {timing_type};"]
        for value, group in ((1, "rise_constraint"), (0, "fall_constraint")):
            try:
                values = [[result.constraints[((clock, data), (test, value))] for data in settings.slews] for clock in settings.slews]
            except KeyError:
                raise CharacterisationError(f"{test} of {latch.d} is not a full table") from None
            lines += table(group, "constraint_3x3", values, 1e12, 8)
        lines.append("      }")
    return lines


def output_pin(settings, result, pin, function, voltage, positive, loads):
    latch = result.latch
    lines = [f"    pin ({pin}) {{", "      direction : output;", f'      function : "{function}";',
             f"      output_voltage : {voltage};", f"      max_capacitance : {number(max(loads) * 1e15)};"]
    for related, kind in ((latch.d, "positive_unate" if positive else "negative_unate"), (latch.clk, "non_unate")):
        lines += ["      timing () {", f'        related_pin : "{related}";']
        if related == latch.clk:
            lines.append("        timing_type : rising_edge;")
        lines.append(f"        timing_sense : {kind};")
        for rising, delay_name, slew_name in ((True, "cell_rise", "rise_transition"), (False, "cell_fall", "fall_transition")):
            delays, slews = measure.tables(result.arcs, related, pin, rising, settings.slews, settings.loads)
            lines += table(delay_name, "delay_3x3", delays, 1e12, 8)
            lines += table(slew_name, "delay_3x3", slews, 1e12, 8)
        lines.append("      }")
    if pin == latch.q:
        for related in (latch.d, latch.clk):
            lines += ["      internal_power () {", f'        related_pin : "{related}";']
            for rising, name in ((True, "rise_power"), (False, "fall_power")):
                values = []
                for slew in settings.slews:
                    try:
                        values.append([result.energy[(related, rising, slew, load)] for load in settings.loads])
                    except KeyError:
                        raise CharacterisationError(f"no energy of {related} to {pin} at slew {slew * 1e12:g} ps") from None
                lines += table(name, "power_3x3", values, 1e15, 8)
            lines.append("      }")
    return lines + ["    }"]


def leakage(cell, results):
    """Static power of the cell in the states where every latch has the same D and CLK."""
    static = results[0].static
    lines, values = [], []
    for d in (1, 0):
        for clk in (1, 0):
            if (d, clk) not in static:
                raise CharacterisationError(f"{cell.name}: no static power with D {d} and CLK {clk}")
            terms = []
            for result in results:
                latch = result.latch
                terms += [latch.d if d else f"!{latch.d}", f"!{latch.d_n}" if d else latch.d_n,
                          latch.clk if clk else f"!{latch.clk}", f"!{latch.clk_n}" if clk else latch.clk_n]
            values.append(static[(d, clk)])
            lines += ["    leakage_power () {", f'      when : "{" & ".join(terms)}";', f"      value : {static[(d, clk)] * 1e9:.1f};", "    }"]
    return [f"    cell_leakage_power : {sum(values) / len(values) * 1e9:.1f};"] + lines


def cell_text(settings, cell, results, by_pin):
    lines = [f"  cell ({cell.name}) {{", f"    area : {area(settings.root, settings, cell.name):.4f};"]
    lines += leakage(cell, results)
    lines += ["    pg_pin (VCC) {", "      voltage_name : VCC;", "      pg_type : primary_power;", "    }",
              "    pg_pin (VEE) {", "      voltage_name : VEE;", "      pg_type : primary_ground;", "    }"]
    for result in results:
        latch = result.latch
        suffix = latch.d[1:]
        lines += [f"    latch (IQ{suffix}, IQN{suffix}) {{", f'      enable : "{latch.clk}";', f'      data_in : "{latch.d}";', "    }"]
    for result in results:
        latch = result.latch
        suffix = latch.d[1:]
        lines += input_pin(result, latch.d, latch.d_n, by_pin[(cell.name, latch.d)], False, constraint_groups(settings, result))
        lines += input_pin(result, latch.d_n, None, by_pin[(cell.name, latch.d_n)], False, [])
        lines += input_pin(result, latch.clk, latch.clk_n, by_pin[(cell.name, latch.clk)], True, [])
        lines += input_pin(result, latch.clk_n, None, by_pin[(cell.name, latch.clk_n)], False, [])
        lines += output_pin(settings, result, latch.q, f"IQ{suffix}", by_pin[(cell.name, latch.q)], True, settings.loads)
        lines += output_pin(settings, result, latch.q_n, f"IQN{suffix}", by_pin[(cell.name, latch.q_n)], False, settings.loads)
        for port, value in result.bias_capacitance.items():
            if value <= 0:
                raise CharacterisationError(f"{cell.name}: {port} has a capacitance of {value * 1e15:.3g} fF at 1 GHz")
            lines += [f"    pin ({port}) {{", "      direction : input;", f"      capacitance : {number(value * 1e15)};", "    }"]
    return lines + ["  }"]


def library(settings, corner, results):
    """The whole Liberty file of one corner."""
    name = Path(corner.lib).stem
    slews = ", ".join(f"{value * 1e12:g}" for value in settings.slews)
    loads = ", ".join(f"{value * 1e15:g}" for value in settings.loads)
    voltages, by_pin = voltage_groups(settings, corner)
    lines = [f"/* {name}: written by characterize/characterize.py from ngspice runs on the extracted netlists */",
             f"library ({name}) {{", CURRENT_MODE_NOTE.rstrip("\n"),
             "  delay_model : table_lookup;", '  time_unit : "1ps";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
             '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1nW";', "  capacitive_load_unit (1, ff);",
             "  nom_process : 1;", f"  nom_voltage : {corner.vdd:g};", f"  nom_temperature : {corner.temp:g};",
             f"  operating_conditions ({corner.name}) {{", "    process : 1;", f"    voltage : {corner.vdd:g};",
             f"    temperature : {corner.temp:g};", "  }", f"  default_operating_conditions : {corner.name};",
             "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
             "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
             "  slew_lower_threshold_pct_rise : 20;", "  slew_lower_threshold_pct_fall : 20;",
             "  slew_upper_threshold_pct_rise : 80;", "  slew_upper_threshold_pct_fall : 80;",
             "  slew_derate_from_library : 1;", f"  voltage_map (VCC, {corner.vdd:g});", "  voltage_map (VEE, 0);",
             *voltages,
             "  lu_table_template (delay_3x3) {", "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{slews}");', f'    index_2 ("{loads}");', "  }",
             "  lu_table_template (constraint_3x3) {", "    variable_1 : related_pin_transition;",
             "    variable_2 : constrained_pin_transition;", f'    index_1 ("{slews}");', f'    index_2 ("{slews}");', "  }",
             "  power_lut_template (power_3x3) {", "    variable_1 : input_transition_time;",
             "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{slews}");', f'    index_2 ("{loads}");', "  }"]
    for cell in settings.cells:
        if cell.name not in results:
            raise CharacterisationError(f"no results for {cell.name}")
        lines += cell_text(settings, cell, results[cell.name], by_pin)
    lines.append("}")
    return "\n".join(lines) + "\n"
