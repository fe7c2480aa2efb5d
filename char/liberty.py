from yokeqa.liberty import LibertyError, Table, read, table


def listing(values, digits=6):
    return ", ".join(f"{value:.{digits}g}" for value in values)


def library_name(corner):
    return f"yq_hv_{corner.name}_{corner.vdd:.1f}V_{corner.temp:g}C".replace(".", "p").replace("-", "m")


def values(rows, indent):
    text = f"{indent}values ( \\\n"
    text += ", \\\n".join(f'{indent}  "{listing(row)}"' for row in rows)
    return text + f" \\\n{indent});\n"


def lookup(kind, template, points, column, slews, loads, indent):
    rows = [[points[(i, j)][column] for j in range(len(loads))] for i in range(len(slews))]
    return (f"{indent}{kind} ({template}) {{\n"
            f'{indent}  index_1 ("{listing(slews)}");\n{indent}  index_2 ("{listing(loads)}");\n'
            + values(rows, indent + "  ") + f"{indent}}}\n")


def cell_text(cell, slews, loads):
    lines = [f"  cell ({cell['name']}) {{", f"    area : {cell['area']:g};"]
    if cell["kind"] != "CORE":
        lines += ["    dont_touch : true;", "    dont_use : true;"]
    if cell["kind"] == "CORE SPACER":
        lines.append("    is_filler_cell : true;")
    powers = [power for _, power in cell["leakage"]]
    lines.append(f"    cell_leakage_power : {sum(powers) / len(powers) + 0.0:.6g};")
    if cell["pins"]:
        for condition, power in cell["leakage"]:
            lines += ["    leakage_power () {", f"      value : {power + 0.0:.6g};", f'      when : "{condition}";', "    }"]
    text = "\n".join(lines) + "\n"
    for pin, capacitances in cell["pins"].items():
        rise, fall = capacitances["rise"], capacitances["fall"]
        text += (f"    pin ({pin}) {{\n      direction : input;\n"
                 f"      max_transition : {slews[-1]:g};\n"
                 f"      capacitance : {(rise['mean'] + fall['mean']) / 2:.6g};\n"
                 f"      rise_capacitance : {rise['mean']:.6g};\n"
                 f"      rise_capacitance_range ({rise['least']:.6g}, {rise['most']:.6g});\n"
                 f"      fall_capacitance : {fall['mean']:.6g};\n"
                 f"      fall_capacitance_range ({fall['least']:.6g}, {fall['most']:.6g});\n    }}\n")
    for output, entry in cell["outputs"].items():
        text += (f"    pin ({output}) {{\n      direction : output;\n"
                 f"      function : \"{entry['function']}\";\n"
                 f"      max_capacitance : {loads[-1]:g};\n")
        for arc in entry["timing"]:
            text += (f"      timing () {{\n        related_pin : \"{arc['pin']}\";\n"
                     f"        timing_sense : {arc['sense']};\n        timing_type : combinational;\n")
            text += lookup("cell_rise", "delay_7x7", arc["rise"], 0, slews, loads, "        ")
            text += lookup("rise_transition", "delay_7x7", arc["rise"], 1, slews, loads, "        ")
            text += lookup("cell_fall", "delay_7x7", arc["fall"], 0, slews, loads, "        ")
            text += lookup("fall_transition", "delay_7x7", arc["fall"], 1, slews, loads, "        ")
            text += "      }\n"
        for arc in entry["timing"]:
            text += f"      internal_power () {{\n        related_pin : \"{arc['pin']}\";\n"
            text += lookup("rise_power", "energy_7x7", arc["rise"], 2, slews, loads, "        ")
            text += lookup("fall_power", "energy_7x7", arc["fall"], 2, slews, loads, "        ")
            text += "      }\n"
        text += "    }\n"
    return text + "  }\n"


def library(name, corner, cells, slews, loads):
    """The Liberty text of one corner."""
    index = f'    index_1 ("{listing(slews)}");\n    index_2 ("{listing(loads)}");\n'
    text = (f"/* written by char/characterise.py on the extracted netlists; do not edit */\n"
            f"library ({name}) {{\n"
            "  delay_model : table_lookup;\n"
            "  capacitive_load_unit (1, pf);\n"
            '  current_unit : "1uA";\n'
            '  leakage_power_unit : "1pW";\n'
            '  pulling_resistance_unit : "1kohm";\n'
            '  time_unit : "1ns";\n'
            '  voltage_unit : "1V";\n'
            "  default_cell_leakage_power : 0;\n"
            "  default_fanout_load : 1;\n"
            "  default_inout_pin_cap : 0;\n"
            "  default_input_pin_cap : 0;\n"
            "  default_output_pin_cap : 0;\n"
            f"  default_max_transition : {slews[-1]:g};\n"
            "  input_threshold_pct_fall : 50;\n  input_threshold_pct_rise : 50;\n"
            "  output_threshold_pct_fall : 50;\n  output_threshold_pct_rise : 50;\n"
            "  slew_derate_from_library : 1;\n"
            "  slew_lower_threshold_pct_fall : 20;\n  slew_lower_threshold_pct_rise : 20;\n"
            "  slew_upper_threshold_pct_fall : 80;\n  slew_upper_threshold_pct_rise : 80;\n"
            f"  nom_process : 1;\n  nom_temperature : {corner.temp:g};\n  nom_voltage : {corner.vdd:g};\n"
            f"  operating_conditions ({name}) {{\n    process : 1;\n"
            f"    temperature : {corner.temp:g};\n    voltage : {corner.vdd:g};\n  }}\n"
            f"  default_operating_conditions : {name};\n"
            "  lu_table_template (delay_7x7) {\n    variable_1 : input_net_transition;\n"
            "    variable_2 : total_output_net_capacitance;\n" + index + "  }\n"
            "  power_lut_template (energy_7x7) {\n    variable_1 : input_transition_time;\n"
            "    variable_2 : total_output_net_capacitance;\n" + index + "  }\n")
    for cell in cells:
        text += cell_text(cell, slews, loads)
    return text + "}\n"
