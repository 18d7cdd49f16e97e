"""Liberty writer and reader."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from .corners import Corner, corner_of_name

GENERATOR = "thickcell characterise"
DELAY_TEMPLATE = "delay_5x5"
ENERGY_TEMPLATE = "energy_5x5"
INPUT_ENERGY_TEMPLATE = "energy_5"


class LibertyError(Exception):
    pass


# writer

def _number(value):
    return f"{value:.6g}"


def _row(values):
    return ", ".join(_number(value) for value in values)


def _table(name, template, slews, loads, values, indent):
    pad = " " * indent
    lines = [f'{pad}{name} ("{template}") {{',
             f'{pad}  index_1 ("{_row(slews)}");']
    if loads is not None:
        lines.append(f'{pad}  index_2 ("{_row(loads)}");')
        rows = [f'"{_row(row)}"' for row in values]
        joint = ", \\\n" + pad + "          "
        lines.append(f"{pad}  values ({joint.join(rows)});")
    else:
        lines.append(f'{pad}  values ("{_row(values)}");')
    lines.append(f"{pad}}}")
    return lines


def max_capacitance(arcs, output, loads, limit):
    """The largest load at which no arc of the output, at any input slew, gives a slew past the limit."""
    worst = [max(arc[table][row][column] for arc in arcs if arc["output"] == output
                 for table in ("rise_transition", "fall_transition") for row in range(len(arc[table])))
             for column in range(len(loads))]
    if worst[0] > limit:
        raise LibertyError(f"output {output} passes a slew of {limit} ns even at the least load")
    for column in range(1, len(loads)):
        if worst[column] > limit:
            share = (limit - worst[column - 1]) / (worst[column] - worst[column - 1])
            return loads[column - 1] + share * (loads[column] - loads[column - 1])
    return loads[-1]


def write_library(path, corner, settings, results, areas):
    """One library for one corner, from the characteriser's results, cells in the given order."""
    slews, loads = settings.slews_ns, settings.loads_pf
    name = f"thickcell__{corner.name}"
    delay, low, high = (f"{value:g}" for value in (settings.delay_pct, settings.slew_low_pct, settings.slew_high_pct))
    lines = [
        f"/* {name}: written by {GENERATOR} from ngspice runs on the netlists of signoff extract.",
        f"   Inputs are straight ramps. Delays are taken at {delay} % of the supply, and slews from",
        f"   {low} % to {high} %, on both edges. */",
        f'library ("{name}") {{',
        '  technology ("cmos");',
        '  delay_model : "table_lookup";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  leakage_power_unit : "1nW";',
        '  pulling_resistance_unit : "1kohm";',
        '  capacitive_load_unit (1, "pf");',
        f"  nom_process : 1;",
        f"  nom_voltage : {corner.vdd:g};",
        f"  nom_temperature : {corner.temp:g};",
        f'  operating_conditions ("{corner.name}") {{',
        "    process : 1;",
        f"    voltage : {corner.vdd:g};",
        f"    temperature : {corner.temp:g};",
        '    tree_type : "balanced_tree";',
        "  }",
        f'  default_operating_conditions : "{corner.name}";',
        f'  voltage_map ("VDD", {corner.vdd:g});',
        '  voltage_map ("VSS", 0);',
        f"  input_threshold_pct_rise : {delay};",
        f"  input_threshold_pct_fall : {delay};",
        f"  output_threshold_pct_rise : {delay};",
        f"  output_threshold_pct_fall : {delay};",
        f"  slew_lower_threshold_pct_rise : {low};",
        f"  slew_lower_threshold_pct_fall : {low};",
        f"  slew_upper_threshold_pct_rise : {high};",
        f"  slew_upper_threshold_pct_fall : {high};",
        "  slew_derate_from_library : 1;",
        f"  default_max_transition : {_number(slews[-1])};",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_inout_pin_cap : 0;",
        "  default_cell_leakage_power : 0;",
        "  default_leakage_power_density : 0;",
        "  default_fanout_load : 1;",
        f'  lu_table_template ("{DELAY_TEMPLATE}") {{',
        '    variable_1 : "input_net_transition";',
        '    variable_2 : "total_output_net_capacitance";',
        f'    index_1 ("{_row(slews)}");',
        f'    index_2 ("{_row(loads)}");',
        "  }",
        f'  power_lut_template ("{ENERGY_TEMPLATE}") {{',
        '    variable_1 : "input_transition_time";',
        '    variable_2 : "total_output_net_capacitance";',
        f'    index_1 ("{_row(slews)}");',
        f'    index_2 ("{_row(loads)}");',
        "  }",
        f'  power_lut_template ("{INPUT_ENERGY_TEMPLATE}") {{',
        '    variable_1 : "input_transition_time";',
        f'    index_1 ("{_row(slews)}");',
        "  }",
    ]
    for result in results:
        lines += _cell(result, areas[result["cell"]], slews, loads)
    lines += ["}", ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def _cell(result, area, slews, loads):
    leakage = result["leakage"]
    lines = [
        f'  cell ("{result["cell"]}") {{',
        f"    area : {_number(area)};",
        f"    cell_leakage_power : {_number(sum(item['power_nw'] for item in leakage) / len(leakage))};",
    ]
    for item in leakage:
        # a cell with no input has one state, and its leakage group no condition
        condition = [f'      when : "{item["when"]}";'] if item["when"] else []
        lines += ["    leakage_power () {", *condition, f"      value : {_number(item['power_nw'])};", "    }"]
    lines += [
        '    pg_pin ("VDD") {', '      pg_type : "primary_power";', '      voltage_name : "VDD";', "    }",
        '    pg_pin ("VSS") {', '      pg_type : "primary_ground";', '      voltage_name : "VSS";', "    }",
    ]

    # inputs
    for pin in result["inputs"]:
        capacitance = result["pins"][pin]
        lines += [
            f'    pin ("{pin}") {{',
            '      direction : "input";',
            '      related_power_pin : "VDD";',
            '      related_ground_pin : "VSS";',
            f"      capacitance : {_number(capacitance['capacitance'])};",
            f"      rise_capacitance : {_number(capacitance['rise_capacitance'])};",
            f"      fall_capacitance : {_number(capacitance['fall_capacitance'])};",
            f"      max_transition : {_number(slews[-1])};",
        ]
        if pin in result["quiet"]:
            lines.append("      internal_power () {")
            lines += _table("rise_power", INPUT_ENERGY_TEMPLATE, slews, None, result["quiet"][pin]["rise"], 8)
            lines += _table("fall_power", INPUT_ENERGY_TEMPLATE, slews, None, result["quiet"][pin]["fall"], 8)
            lines.append("      }")
        lines.append("    }")

    # outputs
    for output in result["outputs"]:
        lines += [
            f'    pin ("{output}") {{',
            '      direction : "output";',
            '      related_power_pin : "VDD";',
            '      related_ground_pin : "VSS";',
            f'      function : "{result["function"][output]}";',
        ]
        if output in result.get("drive", {}):
            # a tie output: pulled to its rail through one channel, of the resistance measured
            drive = result["drive"][output]
            pull = "pull_up" if result["function"][output] == "1" else "pull_down"
            lines += [f'      driver_type : "{pull}";',
                      f"      pulling_resistance : {_number(drive['resistance_kohm'])};"]
        else:
            lines.append(f"      max_capacitance : {_number(max_capacitance(result['arcs'], output, loads, slews[-1]))};")
        for arc in result["arcs"]:
            if arc["output"] != output:
                continue
            lines += ["      timing () {", f'        related_pin : "{arc["pin"]}";',
                      f'        timing_sense : "{arc["sense"]}";', '        timing_type : "combinational";']
            if arc["when"]:
                lines.append(f'        when : "{arc["when"]}";')
            for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                lines += _table(table, DELAY_TEMPLATE, slews, loads, arc[table], 8)
            lines.append("      }")
        for arc in result["arcs"]:
            if arc["output"] != output:
                continue
            lines += ["      internal_power () {", f'        related_pin : "{arc["pin"]}";']
            if arc["when"]:
                lines.append(f'        when : "{arc["when"]}";')
            lines += _table("rise_power", ENERGY_TEMPLATE, slews, loads, arc["rise_energy"], 8)
            lines += _table("fall_power", ENERGY_TEMPLATE, slews, loads, arc["fall_energy"], 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


# reader

@dataclass
class Group:
    kind: str
    names: list
    attributes: dict = field(default_factory=dict)   # simple: value; complex: list of values
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or (group.names and group.names[0] == name))]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.names}: {len(found)} groups {kind} {name or ''}")
        return found[0]


TOKENS = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([A-Za-z0-9_.+\-!&|^\[\]\']+)|(\\\n)|(.))', re.S)


def _tokens(text):
    position = 0
    while position < len(text):
        match = TOKENS.match(text, position)
        if not match or match.end() == position:
            break
        position = match.end()
        comment, string, word, continuation, symbol = match.groups()
        if comment or continuation:
            continue
        if string is not None:
            yield ("string", string[1:-1])
        elif word is not None:
            yield ("word", word)
        elif symbol is not None and not symbol.isspace():
            yield ("symbol", symbol)


def read_library(path):
    """Parse a Liberty file into nested groups; a garbled file fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such Liberty file") from None
    tokens = list(_tokens(text))
    position = 0

    def expect(symbol):
        nonlocal position
        if position >= len(tokens) or tokens[position] != ("symbol", symbol):
            found = tokens[position][1] if position < len(tokens) else "the end"
            raise LibertyError(f"{path}: expected '{symbol}', found '{found}'")
        position += 1

    def values_until(closing):
        nonlocal position
        values = []
        while position < len(tokens) and tokens[position] != ("symbol", closing):
            kind, value = tokens[position]
            if kind != "symbol" or value != ",":
                values.append(value)
            position += 1
        expect(closing)
        return values

    def statement(group):
        nonlocal position
        kind, word = tokens[position]
        if kind != "word":
            raise LibertyError(f"{path}: expected a name, found '{word}'")
        position += 1
        if position < len(tokens) and tokens[position] == ("symbol", ":"):
            position += 1
            value = []
            while position < len(tokens) and tokens[position] != ("symbol", ";"):
                value.append(tokens[position][1])
                position += 1
            expect(";")
            group.attributes[word] = " ".join(value)
            return
        expect("(")
        names = values_until(")")
        if position < len(tokens) and tokens[position] == ("symbol", "{"):
            position += 1
            child = Group(word, names)
            while position < len(tokens) and tokens[position] != ("symbol", "}"):
                statement(child)
            expect("}")
            group.groups.append(child)
        else:
            expect(";")
            group.attributes.setdefault(word, []).append(names)

    top = Group("file", [])
    while position < len(tokens):
        statement(top)
    libraries = top.find("library")
    if len(libraries) != 1:
        raise LibertyError(f"{path}: {len(libraries)} library groups")
    return libraries[0]


def table_values(group):
    """index_1, index_2 (or None) and the values of a table group, as numbers."""
    try:
        first = [float(item) for item in group.attributes["index_1"][0][0].split(",")]
        second = ([float(item) for item in group.attributes["index_2"][0][0].split(",")]
                  if "index_2" in group.attributes else None)
        rows = [[float(item) for item in row.split(",")] for row in group.attributes["values"][0]]
    except (KeyError, IndexError, ValueError) as error:
        raise LibertyError(f"table {group.kind}: cannot read ({error})") from None
    if len(rows) != len(first) or any(len(row) != len(second or rows[0]) for row in rows):
        raise LibertyError(f"table {group.kind}: values do not fit the indices")
    return first, second, rows


def interpolate(group, slew, load):
    """Bilinear interpolation in a 2-D table, inside its indices only."""
    first, second, rows = table_values(group)
    if second is None:
        raise LibertyError(f"table {group.kind} has one index")
    if not (first[0] <= slew <= first[-1] and second[0] <= load <= second[-1]):
        raise LibertyError(f"point ({slew}, {load}) is outside table {group.kind}")

    def bracket(axis, value):
        for index in range(len(axis) - 1):
            if axis[index] <= value <= axis[index + 1]:
                return index, (value - axis[index]) / (axis[index + 1] - axis[index])
        raise LibertyError(f"{value} is outside {axis}")

    row, across = bracket(first, slew)
    column, down = bracket(second, load)
    low = rows[row][column] * (1 - down) + rows[row][column + 1] * down
    high = rows[row + 1][column] * (1 - down) + rows[row + 1][column + 1] * down
    return low * (1 - across) + high * across


def library_corner(library, path):
    """The corner that a library's header gives: its name, supply and temperature, which must agree with
    each other and with what the name says."""
    name = library.attributes.get("default_operating_conditions")
    if not name:
        raise LibertyError(f"{path}: the header has no default_operating_conditions")
    named = corner_of_name(name)
    if named is None:
        raise LibertyError(f"{path}: corner name {name!r} does not parse as PROCESS_TEMPERATUREC_SUPPLY")
    maps = {entry[0]: entry[1] for entry in library.attributes.get("voltage_map", []) if len(entry) == 2}
    if "nom_voltage" not in library.attributes or "VDD" not in maps:
        raise LibertyError(f"{path}: the header gives no supply (nom_voltage and voltage_map VDD)")
    if "nom_temperature" not in library.attributes:
        raise LibertyError(f"{path}: the header gives no temperature (nom_temperature)")
    try:
        supply, mapped = float(library.attributes["nom_voltage"]), float(maps["VDD"])
        temperature = float(library.attributes["nom_temperature"])
    except ValueError as error:
        raise LibertyError(f"{path}: cannot read the header's supply or temperature ({error})") from None
    if supply != mapped:
        raise LibertyError(f"{path}: nom_voltage {supply:g} V and voltage_map VDD {mapped:g} V differ")
    if (named[1], named[2]) != (temperature, round(supply, 2)):
        raise LibertyError(f"{path}: corner {name} names {named[1]} C and {named[2]:g} V, but the header gives "
                           f"{temperature:g} C and {supply:g} V")
    if not library.names or not library.names[0].endswith(f"__{name}"):
        raise LibertyError(f"{path}: library {library.names} is not named for its corner {name}")
    return Corner(name, named[0], supply, temperature)
