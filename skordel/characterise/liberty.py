"""Liberty of one corner, in the kit's layout of header, units and thresholds."""

from .grid import DELAY_AT, SLEW_HIGH, SLEW_LOW

GENERATOR = "python -m skordel.characterise"
DELAY = "delay_5x5"
POWER = "energy_5x5"
CONSTRAINT = "constraint_3x3"
PASSIVE = "energy_5"


def numbers(values, digits=6):
    return ", ".join(f"{value:.{digits}g}" for value in values)


def table(name, template, index_1, values, index_2=None, indent=8):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{", f'{pad}  index_1 ("{numbers(index_1)}");']
    if index_2 is not None:
        lines.append(f'{pad}  index_2 ("{numbers(index_2)}");')
        rows = [f'"{numbers(row)}"' for row in values]
    else:
        rows = [f'"{numbers(values)}"']
    lines.append(f"{pad}  values ( \\")
    lines += [f"{pad}    {row}{', ' if index < len(rows) - 1 else ' '}\\" for index, row in enumerate(rows)]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def header(name, corner, grid):
    lines = [
        f"/* {name}: written by {GENERATOR} from the netlists that signoff extract writes; do not edit */",
        f"library ({name}) {{",
        '  comment : "Skordel upset-tolerant configuration cells for IHP SG13G2";',
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.006;",
        "  default_input_pin_cap : 0.006;",
        "  default_leakage_power_density : 0;",
        f"  default_max_capacitance : {grid.loads[-1]:g};",
        f"  default_max_transition : {grid.slews[-1]:g};",
        "  default_output_pin_cap : 0;",
        "  in_place_swap_mode : match_footprint;",
    ]
    percent = {"input_threshold_pct": DELAY_AT, "output_threshold_pct": DELAY_AT,
               "slew_lower_threshold_pct": SLEW_LOW, "slew_upper_threshold_pct": SLEW_HIGH}
    for key, share in percent.items():
        lines += [f"  {key}_fall : {share * 100:g};", f"  {key}_rise : {share * 100:g};"]
    lines += [
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        "  slew_derate_from_library : 1;",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {name};",
        f"  lu_table_template ({DELAY}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{numbers(grid.slews)}");',
        f'    index_2 ("{numbers(grid.loads)}");',
        "  }",
        f"  power_lut_template ({POWER}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{numbers(grid.slews)}");',
        f'    index_2 ("{numbers(grid.loads)}");',
        "  }",
        f"  lu_table_template ({CONSTRAINT}) {{",
        "    variable_1 : constrained_pin_transition;",
        "    variable_2 : related_pin_transition;",
        f'    index_1 ("{numbers(grid.constraint_slews)}");',
        f'    index_2 ("{numbers(grid.constraint_slews)}");',
        "  }",
        f"  power_lut_template ({PASSIVE}) {{",
        "    variable_1 : input_transition_time;",
        f'    index_1 ("{numbers(grid.slews)}");',
        "  }",
    ]
    return lines


def physical(result):
    return [f"  cell ({result.cell}) {{", f"    area : {result.area:.4f};", "    cell_leakage_power : 0;",
            "    dont_touch : true;", "    dont_use : true;",
            *(["    is_filler_cell : true;"] if "fill" in result.cell else []), "  }"]


def mean(values):
    return sum(values) / len(values)


def opening(result):
    """A sequential cell's first lines: area and the leakage of each state."""
    lines = [f"  cell ({result.cell}) {{", f"    area : {result.area:.4f};",
             f"    cell_leakage_power : {mean([value for _, value in result.leakage]):.6g};"]
    for condition, value in result.leakage:
        lines += ["    leakage_power () {", f"      value : {value:.6g};", f'      when : "{condition}";', "    }"]
    return lines


def latch(result, grid):
    cell = result.latch
    lines = opening(result)
    states = [f"IQ{index}" if len(cell.bits) > 1 else "IQ" for index in range(len(cell.bits))]
    for (data, output), figures, state in zip(cell.bits, result.bits, states):
        lines += output_pin(cell, data, output, state, figures, grid)
    for (data, output), figures in zip(cell.bits, result.bits):
        lines += data_pin(cell, data, output, figures, grid)
    lines += enable_pin(cell, result.bits, grid)
    for (data, _), state in zip(cell.bits, states):
        lines += [f"    latch ({state},{state}N) {{", f'      data_in : "{data}";', f'      enable : "{cell.enable}";',
                  "    }"]
    return [*lines, "  }"]


def output_pin(cell, data, output, state, figures, grid):
    lines = [f"    pin ({output}) {{", '      direction : "output";', f'      function : "{state}";',
             f"      min_capacitance : {grid.loads[0]:g};", f"      max_capacitance : {grid.loads[-1]:g};"]
    arcs = ((data, "data_to_output", ["timing_sense : positive_unate;", "timing_type : combinational;"]),
            (cell.enable, "enable_to_output", ["timing_sense : non_unate;", "timing_type : rising_edge;"]))
    for related, job, kind in arcs:
        found = figures[job]
        lines += ["      timing () {", f'        related_pin : "{related}";', *(f"        {line}" for line in kind)]
        for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            lines += table(key, DELAY, grid.slews, found[key], grid.loads)
        lines += ["      }"]
    for related, job, _ in arcs:
        found = figures[job]
        lines += ["      internal_power () {", f'        related_pin : "{related}";']
        for key in ("rise_power", "fall_power"):
            lines += table(key, POWER, grid.slews, found[key], grid.loads)
        lines += ["      }"]
    return [*lines, "    }"]


def capacitance(found):
    rise, fall = mean(found["rise_capacitance"]), mean(found["fall_capacitance"])
    return [f"      capacitance : {(rise + fall) / 2:.6g};", f"      rise_capacitance : {rise:.6g};",
            f"      fall_capacitance : {fall:.6g};"]


def data_pin(cell, data, output, figures, grid):
    found = figures["data_pin"]
    lines = [f"    pin ({data}) {{", '      direction : "input";', f"      max_transition : {grid.slews[-1]:g};",
             *capacitance(found)]
    for kind in ("hold", "setup"):
        lines += ["      timing () {", f'        related_pin : "{cell.enable}";', f"        timing_type : {kind}_falling;"]
        for direction in ("rise", "fall"):
            lines += table(f"{direction}_constraint", CONSTRAINT, grid.constraint_slews,
                           figures[f"constraints_{direction}"][kind], grid.constraint_slews)
        lines += ["      }"]
    lines += ["      internal_power () {", f'        when : "!{cell.enable}";']
    for key in ("rise_power", "fall_power"):
        lines += table(key, PASSIVE, grid.slews, found[key])
    return [*lines, "      }", "    }"]


def enable_pin(cell, figures, grid):
    found = {key: [mean(values) for values in zip(*(bit["enable_pin"][key] for bit in figures))]
             for key in figures[0]["enable_pin"]}
    held = "*".join(f"!{data}*!{output}" for data, output in cell.bits)
    lines = [f"    pin ({cell.enable}) {{", '      direction : "input";', "      clock : true;",
             f"      max_transition : {grid.slews[-1]:g};", *capacitance(found),
             "      internal_power () {", f'        when : "{held}";']
    for key in ("rise_power", "fall_power"):
        lines += table(key, PASSIVE, grid.slews, found[key])
    return [*lines, "      }", "    }"]


def flip_flop(result, grid):
    cell = result.latch
    (data, output), = cell.bits
    figures = result.bits[0]
    lines = opening(result)
    found = figures["clock_to_output"]
    lines += [f"    pin ({output}) {{", '      direction : "output";', '      function : "IQ";',
              f"      min_capacitance : {grid.loads[0]:g};", f"      max_capacitance : {grid.loads[-1]:g};",
              "      timing () {", f'        related_pin : "{cell.enable}";', "        timing_sense : non_unate;",
              "        timing_type : rising_edge;"]
    for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        lines += table(key, DELAY, grid.slews, found[key], grid.loads)
    lines += ["      }", "      internal_power () {", f'        related_pin : "{cell.enable}";']
    for key in ("rise_power", "fall_power"):
        lines += table(key, POWER, grid.slews, found[key], grid.loads)
    lines += ["      }", "    }"]
    pin = figures["data_pin"]
    lines += [f"    pin ({data}) {{", '      direction : "input";', f"      max_transition : {grid.slews[-1]:g};",
              *capacitance(pin)]
    for kind in ("hold", "setup"):
        lines += ["      timing () {", f'        related_pin : "{cell.enable}";', f"        timing_type : {kind}_rising;"]
        for direction in ("rise", "fall"):
            lines += table(f"{direction}_constraint", CONSTRAINT, grid.constraint_slews,
                           figures[f"constraints_{direction}"][kind], grid.constraint_slews)
        lines += ["      }"]
    lines += ["      internal_power () {", f'        when : "!{cell.enable}";']
    for key in ("rise_power", "fall_power"):
        lines += table(key, PASSIVE, grid.slews, pin[key])
    lines += ["      }", "    }"]
    clock = figures["enable_pin"]
    lines += [f"    pin ({cell.enable}) {{", '      direction : "input";', "      clock : true;",
              f"      max_transition : {grid.slews[-1]:g};", *capacitance(clock),
              "      internal_power () {", f'        when : "!{data}*!{output}";']
    for key in ("rise_power", "fall_power"):
        lines += table(key, PASSIVE, grid.slews, clock[key])
    lines += ["      }", "    }", "    ff (IQ,IQN) {", f'      next_state : "{data}";',
              f'      clocked_on : "{cell.enable}";', "    }", "  }"]
    return lines


def write(path, name, corner, grid, results):
    lines = header(name, corner, grid)
    writers = {"latch": latch, "flip_flop": flip_flop}
    for result in results:
        lines += writers[result.kind](result, grid) if result.kind in writers else physical(result)
    lines.append("}")
    path.write_text("\n".join(lines) + "\n")
