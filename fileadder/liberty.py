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
