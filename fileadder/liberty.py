"""Liberty reading and writing"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def find(self, kind, name=None):
        for group in self.groups:
            if group.kind == kind and (name is None or group.name == name):
                return group
        return None


TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|(\\\n)|("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))', re.S)


def tokens(text, source):
    position = 0
    line = 1
    end = len(text.rstrip())
    while position < end:
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"{source}:{line}: cannot read {text[position:position + 20]!r}")
        line += text.count("\n", position, match.start(match.lastindex))
        comment, continuation, string, punctuation, word = match.groups()
        if string is not None:
            yield "string", string[1:-1], line
        elif punctuation:
            yield punctuation, punctuation, line
        elif word:
            yield "word", word, line
        line += text.count("\n", match.start(match.lastindex), match.end())
        position = match.end()


class Parser:
    def __init__(self, text, source):
        self.stream = list(tokens(text, source))
        self.source = source
        self.index = 0

    def fail(self, message):
        line = self.stream[min(self.index, len(self.stream) - 1)][2] if self.stream else 1
        raise LibertyError(f"{self.source}:{line}: {message}")

    def peek(self):
        if self.index >= len(self.stream):
            self.fail("the text ends inside a group")
        return self.stream[self.index][0]

    def take(self, *kinds):
        kind = self.peek()
        if kind not in kinds:
            self.fail(f"found {self.stream[self.index][1]!r} where {' or '.join(kinds)} was expected")
        self.index += 1
        return self.stream[self.index - 1][1]

    def arguments(self):
        values = []
        self.take("(")
        while self.peek() != ")":
            values.append(self.take("word", "string"))
            if self.peek() == ",":
                self.take(",")
        self.take(")")
        return values

    def opens_group(self):
        depth = 0
        for position in range(self.index, len(self.stream)):
            kind = self.stream[position][0]
            if kind == "(":
                depth += 1
            elif kind == ")":
                depth -= 1
                if depth == 0:
                    return position + 1 < len(self.stream) and self.stream[position + 1][0] == "{"
        return False

    def group(self, kind):
        node = Group(kind, self.arguments())
        self.take("{")
        while self.peek() != "}":
            name = self.take("word")
            if self.peek() == ":":
                self.take(":")
                node.attributes[name] = self.take("word", "string")
                self.take(";")
            elif self.opens_group():
                node.groups.append(self.group(name))
            else:
                node.complex.setdefault(name, []).append(self.arguments())
                self.take(";")
        self.take("}")
        return node


def parse(text, source="liberty"):
    """The top group of a Liberty text, with every group, attribute and complex attribute."""
    parser = Parser(text, source)
    top = parser.group(parser.take("word"))
    if parser.index != len(parser.stream):
        parser.fail("text after the library group")
    return top


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    return parse(path.read_text(), str(path))


def numbers(text):
    try:
        return [float(value) for value in text.replace("\\", " ").split(",") if value.strip()]
    except ValueError:
        raise LibertyError(f"not a list of numbers: {text!r}") from None


def table(group):
    """(index_1, index_2, rows) of a lookup table group; a table of one index has one column."""
    try:
        first = numbers(group.complex["index_1"][0][0])
        second = numbers(group.complex["index_2"][0][0]) if "index_2" in group.complex else [0.0]
        rows = [numbers(row) for row in group.complex["values"][0]]
    except KeyError as missing:
        raise LibertyError(f"table {group.kind} has no {missing}") from None
    if "index_2" not in group.complex and len(rows) == 1:
        rows = [[value] for value in rows[0]]
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise LibertyError(f"table {group.kind} is not {len(first)} by {len(second)}")
    return first, second, rows


def arc(library, cell_name, output, related):
    """The timing group of one arc of one cell."""
    cell = library.find("cell", cell_name)
    if cell is None:
        raise LibertyError(f"no cell {cell_name}")
    pin = cell.find("pin", output)
    if pin is None:
        raise LibertyError(f"{cell_name} has no pin {output}")
    for timing in pin.all("timing"):
        if timing.attributes.get("related_pin") == related:
            return timing
    raise LibertyError(f"{cell_name} has no arc from {related} to {output}")


def bracket(index, value, axis):
    """Lower and upper positions on an index around value, and the weight of the upper one."""
    if len(index) == 1 and value == index[0]:
        return 0, 0, 0.0
    if not index[0] <= value <= index[-1]:
        raise LibertyError(f"{axis} {value:g} is outside the index, {index[0]:g} to {index[-1]:g}")
    lower = 0
    while value > index[lower + 1]:
        lower += 1
    return lower, lower + 1, (value - index[lower]) / (index[lower + 1] - index[lower])


def bilinear(first, second, rows, slew, load):
    """A table at one slew and load, linear in each between index points, as a timing tool reads it."""
    row, next_row, across = bracket(first, slew, "slew")
    column, next_column, along = bracket(second, load, "load")

    def at(position):
        values = rows[position]
        return values[column] + along * (values[next_column] - values[column])

    return at(row) + across * (at(next_row) - at(row))


# Load limits
def transition_tables(cell, pin, left_out=()):
    """(index_1, index_2, rows) of the rise and fall transition of every arc to an output pin, except
    three-state disable arcs and arcs from the pins in left_out."""
    where = f"{cell.name} pin {pin.name}"
    found = []
    for timing in pin.all("timing"):
        related = timing.attributes.get("related_pin", "")
        if timing.attributes.get("timing_type") == "three_state_disable" or related in left_out:
            continue
        for kind in ("rise_transition", "fall_transition"):
            group = timing.find(kind)
            if group is None:
                raise LibertyError(f"{where}: the arc from {related or '?'} has no {kind}")
            try:
                found.append(table(group))
            except LibertyError as error:
                raise LibertyError(f"{where}: the arc from {related or '?'}: {error}") from None
    return found


def max_capacitance(tables, limit, where):
    """Smallest load, over (index_1, index_2, rows) tables, at which the transition at the largest input
    slew reaches limit. A table that stays below limit gives its last load."""
    if not tables:
        raise LibertyError(f"{where} has no transition table")
    reached = []
    for _, loads, rows in tables:
        row = rows[-1]
        if len(row) != len(loads) or len(loads) < 2:
            raise LibertyError(f"{where}: a transition table's last row does not match its {len(loads)} loads")
        if row[0] > limit:
            raise LibertyError(f"{where}: transition {row[0]:g} at the largest input slew and the first load "
                               f"is already above {limit:g}")

        # Interpolate between the two loads around the first crossing
        crossing = next((j for j, value in enumerate(row) if value >= limit), None)
        if crossing is None:
            reached.append(loads[-1])
        elif crossing == 0:
            reached.append(loads[0])
        else:
            low, high = row[crossing - 1], row[crossing]
            share = (limit - low) / (high - low)
            reached.append(loads[crossing - 1] + share * (loads[crossing] - loads[crossing - 1]))
    return min(reached)


# Writing
def format_list(values):
    return ", ".join(f"{value:.6g}" for value in values)


def lookup(kind, template, rows, first, second, indent):
    """A lookup table group; with no second index, rows is one row along the first."""
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{", f'{pad}  index_1 ("{format_list(first)}");']
    if second is not None:
        lines.append(f'{pad}  index_2 ("{format_list(second)}");')
    lines.append(f"{pad}  values ( \\")
    endings = [", \\"] * (len(rows) - 1) + [" \\"]
    lines += [f'{pad}    "{format_list(row)}"{ending}' for row, ending in zip(rows, endings)]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def expression(function):
    return function.replace("&", "*").replace("|", "+").replace(" ", "")


def value(group, kind, index, where):
    """One entry of a lookup table of a timing or power group."""
    found = group.find(kind)
    if found is None:
        raise LibertyError(f"{where} has no {kind}")
    return table(found)[2][index[0]][index[1]]


def value_at(group, kind, slew, load, where):
    """A lookup table of a timing or power group at one slew and load, read as a timing tool reads it."""
    found = group.find(kind)
    if found is None:
        raise LibertyError(f"{where} has no {kind}")
    try:
        return bilinear(*table(found), slew, load)
    except LibertyError as error:
        raise LibertyError(f"{where} {kind}: {error}") from None


def point(library, cell_name, related, output, index):
    """Delays, slews and energies of one arc at one table point: {'cell_rise': ..., 'rise_power': ...}."""
    where = f"{cell_name} arc {related} to {output}"
    timing = arc(library, cell_name, output, related)
    found = {kind: value(timing, kind, index, where)
             for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    pin = library.find("cell", cell_name).find("pin", output)
    for power in pin.all("internal_power"):
        if power.attributes.get("related_pin") == related:
            found.update({kind: value(power, kind, index, where) for kind in ("rise_power", "fall_power")})
    if "rise_power" not in found:
        raise LibertyError(f"{cell_name} has no internal power from {related} to {output}")
    return found


# Library text
OPPOSITE = {"positive": "negative", "negative": "positive", "non": "non"}
OPPOSITE_EDGE = {"rise": "fall", "fall": "rise"}

# A partner pin takes its leader's timing with the other edge
PARTNER_TYPES = {"rising_edge": "falling_edge", "setup_falling": "setup_rising", "hold_falling": "hold_rising"}


def capacitance_lines(charge):
    return [f"      capacitance : {(charge['rise'] + charge['fall']) / 2:.6g};",
            f"      rise_capacitance : {charge['rise']:.6g};",
            f"      fall_capacitance : {charge['fall']:.6g};"]


def timing_entries(tables, output):
    """(related pin, timing type, sense, table) of every arc to output; a pair's partner gets the same
    tables with the opposite sense, or the other edge, because both wires switch at once."""
    for (pin, kind, to), entry in tables.items():
        if to != output:
            continue
        yield pin, kind, entry["sense"], entry
        if entry.get("partner"):
            yield entry["partner"], PARTNER_TYPES.get(kind, kind), OPPOSITE[entry["sense"]], entry


def constraint_entries(constraints, pin):
    """(related pin, timing type, tables per edge) of the constraints on pin. A partner gets its leader's
    setup and hold on the other edge, and its own pulse on the other level."""
    for (constrained, kind, related), entry in constraints.items():
        edges = {edge: rows for edge, rows in entry.items() if edge != "partner"}
        partner = entry["partner"]
        if constrained == pin:
            yield related, kind, edges
        if partner and kind in PARTNER_TYPES and constrained == pin:
            yield partner, PARTNER_TYPES[kind], edges
        if partner and kind == "min_pulse_width" and partner == pin:
            yield partner, kind, {OPPOSITE_EDGE[edge]: rows for edge, rows in edges.items()}


def constraint_templates(constraint_slews):
    return [
        "  lu_table_template (constraint_4x4) {",
        "    variable_1 : constrained_pin_transition;",
        "    variable_2 : related_pin_transition;",
        f'    index_1 ("{format_list(constraint_slews)}");',
        f'    index_2 ("{format_list(constraint_slews)}");',
        "  }",
        "  lu_table_template (width_4) {",
        "    variable_1 : constrained_pin_transition;",
        f'    index_1 ("{format_list(constraint_slews)}");',
        "  }",
    ]


def footprint(cell):
    """Footprint of a dual-mode gate, one per drive, so that no static resizer swaps _1 and _2. The buffers
    share one, as the kit's do."""
    if cell.name.startswith(("fa_dml_", "fa_dmpl_")):
        return cell.name.removeprefix("fa_")
    if cell.name.startswith("fa_buf_"):
        return "buf"
    if cell.name.startswith(("fa_tiehi_", "fa_tielo_")):
        return cell.name.removeprefix("fa_").rsplit("_", 1)[0]
    return ""


def table_rows(points, key, slews, loads, where, per_slew=False):
    """Rows of one figure over the index; per_slew takes one point a slew for every load, as a disable arc has."""
    rows = []
    for i, slew in enumerate(slews):
        row = []
        for j, load in enumerate(loads):
            label = f"{i}.0" if per_slew else f"{i}.{j}"
            if label not in points:
                raise LibertyError(f"{where} has no point {label} (slew {slew:g} ns, load {load:g} pF)")
            row.append(points[label][key])
        rows.append(row)
    return rows


def table_index(arc_table, slews, loads):
    """A timing group's own slews and loads, else the library's."""
    return arc_table.get("slews", slews), arc_table.get("loads", loads)


def templates(cells, slews, loads):
    """Delay and energy templates, one per index size, each with the first index of its size."""
    found = {(len(slews), len(loads)): (slews, loads)}
    for _, _, figures in cells:
        for arc_table in (figures or {}).get("tables", {}).values():
            first, second = table_index(arc_table, slews, loads)
            found.setdefault((len(first), len(second)), (first, second))
    lines = []
    for (rows, columns), (first, second) in sorted(found.items()):
        for kind, group, variable in (("delay", "lu_table_template", "input_net_transition"),
                                      ("energy", "power_lut_template", "input_transition_time")):
            lines += [f"  {group} ({kind}_{rows}x{columns}) {{",
                      f"    variable_1 : {variable};",
                      "    variable_2 : total_output_net_capacitance;",
                      f'    index_1 ("{format_list(first)}");',
                      f'    index_2 ("{format_list(second)}");',
                      "  }"]
    return lines


def liberty_text(name, corner, cells, source, slews, loads, constraint_slews, thresholds):
    """Liberty text of one corner. cells: (cell, area, figures or None) in library order; thresholds:
    the delay level and the lower and upper slew levels, as fractions of the swing. A timing group
    with its own slews and loads is written on them."""
    delay_level, slew_low, slew_high = thresholds
    lines = [
        f"/* {name}: written by fileadder.characterise from {source} */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.001;",
        "  default_input_pin_cap : 0.001;",
        "  default_output_pin_cap : 0;",
        f"  default_max_transition : {slews[-1]:g};",
        f"  input_threshold_pct_fall : {delay_level * 100:g};",
        f"  input_threshold_pct_rise : {delay_level * 100:g};",
        f"  output_threshold_pct_fall : {delay_level * 100:g};",
        f"  output_threshold_pct_rise : {delay_level * 100:g};",
        f"  slew_lower_threshold_pct_fall : {slew_low * 100:g};",
        f"  slew_lower_threshold_pct_rise : {slew_low * 100:g};",
        f"  slew_upper_threshold_pct_fall : {slew_high * 100:g};",
        f"  slew_upper_threshold_pct_rise : {slew_high * 100:g};",
        "  slew_derate_from_library : 1;",
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {name};",
        *templates(cells, slews, loads),
    ]
    if any(figures and figures.get("constraints") for _, _, figures in cells):
        lines += constraint_templates(constraint_slews)
    for cell, area, figures in cells:
        lines += [f"  cell ({cell.name}) {{", f"    area : {area:.6g};"]
        if cell.kind != "logic":
            lines += [f"    cell_footprint : {cell.kind};", "    dont_touch : true;", "    dont_use : true;"]
            if cell.kind == "fill":
                lines.append("    is_filler_cell : true;")

            # An antenna cell's pin has a capacitance and no arc
            for pin in cell.inputs:
                if not figures or pin not in figures.get("capacitance", {}):
                    raise LibertyError(f"{cell.name}: pin {pin} has no measured capacitance")
                lines += [f"    pin ({pin}) {{", '      direction : "input";', f"      max_transition : {slews[-1]:g};",
                          *capacitance_lines(figures["capacitance"][pin]), "    }"]
            lines.append("  }")
            continue
        if footprint(cell):
            lines.append(f'    cell_footprint : "{footprint(cell)}";')
        leakage = figures["leakage"]
        lines.append(f"    cell_leakage_power : {sum(leakage.values()) / len(leakage):.6g};")
        # A cell with no input has one state, which cell_leakage_power gives alone
        for state, power in leakage.items():
            if state != "-":
                lines += ["    leakage_power () {", f"      value : {power:.6g};", f'      when : "{state}";', "    }"]
        for output in cell.outputs:
            lines += [f"    pin ({output}) {{", '      direction : "output";',
                      f'      function : "{expression(cell.function[output])}";']
            off = cell.three_state.get(output)
            if off:
                lines.append(f'      three_state : "{expression(off)}";')
                lines += capacitance_lines(figures["capacitance"][output])
            timing, transitions = [], []
            for related, kind, sense, arc_table in timing_entries(figures["tables"], output):
                timing += ["      timing () {", f'        related_pin : "{related}";',
                           f"        timing_sense : {sense}_unate;", f"        timing_type : {kind};"]
                limited = kind != "three_state_disable" and related != cell.pass_gate.get(output)
                first, second = table_index(arc_table, slews, loads)
                for edge in ("rise", "fall"):
                    points = arc_table["edges"].get(edge)
                    if points is None:
                        continue
                    for table_kind, key in ((f"cell_{edge}", "delay"), (f"{edge}_transition", "slew")):
                        rows = table_rows(points, key, first, second, f"{cell.name} arc {related} to {output} "
                                          f"{table_kind}", per_slew=kind == "three_state_disable")
                        timing += lookup(table_kind, f"delay_{len(first)}x{len(second)}", rows, first, second, 8)
                        if key == "slew" and limited:
                            written = [[float(f"{value:.6g}") for value in row] for row in rows]
                            transitions.append((first, second, written))
                timing.append("      }")

            # Limit the load to where the first edge reaches max_transition. The rounded figures are used,
            # so that the written tables give back the same limit. A tie output never switches.
            if cell.function[output] not in ("0", "1"):
                limit = max_capacitance(transitions, slews[-1], f"{cell.name} pin {output}")
                lines.append(f"      max_capacitance : {limit:.6g};")
            lines += timing

            # Energy under the pin that leads a pair and the first output only, so that one event is counted once
            for (pin, kind, to), arc_table in figures["tables"].items():
                if kind == "three_state_disable" or to != output or output != cell.outputs[0]:
                    continue
                lines += ["      internal_power () {", f'        related_pin : "{pin}";']
                first, second = table_index(arc_table, slews, loads)
                for edge in ("rise", "fall"):
                    points = arc_table["edges"].get(edge)
                    if points is None:
                        continue
                    rows = table_rows(points, "energy", first, second, f"{cell.name} arc {pin} to {output} {edge}_power")
                    lines += lookup(f"{edge}_power", f"energy_{len(first)}x{len(second)}", rows, first, second, 8)
                lines.append("      }")
            lines.append("    }")
        for pin in cell.inputs:
            lines += [f"    pin ({pin}) {{", '      direction : "input";', f"      max_transition : {slews[-1]:g};"]
            if pin == cell.latch.get("enable"):
                lines.append("      clock : true;")
            lines += capacitance_lines(figures["capacitance"][pin])
            for related, kind, edges in constraint_entries(figures.get("constraints", {}), pin):
                lines += ["      timing () {", f'        related_pin : "{related}";', f"        timing_type : {kind};"]
                for edge, rows in edges.items():
                    if kind == "min_pulse_width":
                        lines += lookup(f"{edge}_constraint", "width_4", rows, constraint_slews, None, 8)
                    else:
                        lines += lookup(f"{edge}_constraint", "constraint_4x4", rows, constraint_slews,
                                        constraint_slews, 8)
                lines.append("      }")
            lines.append("    }")
        if cell.latch:
            lines += ['    latch ("IQ","IQN") {', f'      enable : "{cell.latch["enable"]}";',
                      f'      data_in : "{cell.latch["data_in"]}";', "    }"]
        lines.append("  }")
    lines += ["}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fileadder.liberty",
                                     description="Print one arc's delays, slews and energies at one table point")
    parser.add_argument("liberty")
    parser.add_argument("cell")
    parser.add_argument("related")
    parser.add_argument("output")
    parser.add_argument("--point", nargs=2, type=int, default=(1, 1), metavar=("SLEW", "LOAD"))
    args = parser.parse_args(argv)
    try:
        library = read(args.liberty)
        index_1, index_2, _ = table(arc(library, args.cell, args.output, args.related).find("cell_rise"))
        values = point(library, args.cell, args.related, args.output, args.point)
    except LibertyError as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    print(f"{args.cell} {args.related} to {args.output} at slew {index_1[args.point[0]]:g} ns, "
          f"load {index_2[args.point[1]]:g} pF")
    for kind, value in values.items():
        print(f"{kind} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
