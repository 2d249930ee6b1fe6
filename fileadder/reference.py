"""Adder reference and block operations"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from fileadder import ROOT

BITS = 4
WORDS = 4
FIELDS = {"WWL": WORDS, "WBL": BITS, "RWLA": WORDS, "RWLB": WORDS, "CIN": 1}
OUTPUTS = ("S", "COUT", "GOUT", "POUT")
OPERATIONS = ROOT / "tests" / "cases" / "rf4x4_cla4_operations.txt"


class OperationsError(Exception):
    pass


# Reference model
def reference(a, b, carry, bits=BITS):
    """S, COUT, GOUT and POUT of a + b + carry, by integer arithmetic."""
    top = 1 << bits
    total = a + b + carry
    return {"S": total % top, "COUT": total // top, "GOUT": (a + b) // top, "POUT": int(a | b == top - 1)}


# Operations file
@dataclass
class Step:
    where: str
    WWL: int
    WBL: int
    RWLA: int
    RWLB: int
    CIN: int

    @property
    def write(self):
        return self.WWL != 0


@dataclass
class Read:
    where: str
    word_a: int
    word_b: int
    a: int
    b: int
    carry: int
    expected: dict


def ones(value):
    return [index for index in range(WORDS) if value >> index & 1]


def parse_step(text, where):
    # Read the named fields
    values = {}
    for item in text.split():
        name, equals, bits = item.partition("=")
        if not equals or name not in FIELDS:
            raise OperationsError(f"{where}: {item!r} is not NAME=BITS with NAME one of {', '.join(FIELDS)}")
        if name in values:
            raise OperationsError(f"{where}: {name} is given twice")
        if len(bits) != FIELDS[name] or set(bits) - {"0", "1"}:
            raise OperationsError(f"{where}: {name}={bits} is not {FIELDS[name]} bits of 0 and 1")
        values[name] = int(bits, 2)
    missing = [name for name in FIELDS if name not in values]
    if missing:
        raise OperationsError(f"{where}: {', '.join(missing)} missing")

    # Check the wordlines
    for port in ("RWLA", "RWLB"):
        selected = ones(values[port])
        if len(selected) != 1:
            raise OperationsError(f"{where}: {port}={values[port]:0{WORDS}b} selects {len(selected)} words, "
                                  "and exactly one read wordline of a port must be high")
    if len(ones(values["WWL"])) > 1:
        raise OperationsError(f"{where}: WWL={values['WWL']:0{WORDS}b} writes {len(ones(values['WWL']))} words, "
                              "and at most one write wordline may be high")
    return Step(where, **values)


@dataclass
class Slice:
    number: int
    where: str
    steps: list


def is_marker(text):
    first = text.split()[0]
    return first.lower().startswith("slice") and "=" not in first


def marker(text, where, number):
    """The number of a slice line, which must be the next one in order."""
    words = text.split()
    if len(words) != 2 or words[0] != "slice" or not words[1].isdigit():
        raise OperationsError(f"{where}: {text.strip()!r} is not a slice line; write 'slice {number}'")
    if int(words[1]) != number:
        raise OperationsError(f"{where}: slice {words[1]} where slice {number} is due; "
                              "slices are numbered 1, 2, 3 in file order")
    return number


def read_slices(path=OPERATIONS):
    """Slices of an operations file in order; a file without slice lines is one slice."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise OperationsError(f"{path}: cannot read the operations ({error.strerror})") from None

    # Drop comments and blank lines
    texts = [(f"{path}:{number}", line.partition("#")[0]) for number, line in enumerate(lines, 1)]
    texts = [(where, text) for where, text in texts if text.strip()]
    sliced = any(is_marker(text) for _, text in texts)

    # Take slice lines and steps
    found = [] if sliced else [Slice(1, str(path), [])]
    for where, text in texts:
        if is_marker(text):
            found.append(Slice(marker(text, where, len(found) + 1), where, []))
        elif not found:
            raise OperationsError(f"{where}: step before the first slice line")
        else:
            found[-1].steps.append(parse_step(text, where))

    # Refuse empty slices
    if not texts:
        raise OperationsError(f"{path}: no steps")
    for part in found:
        if not part.steps:
            raise OperationsError(f"{part.where}: slice {part.number} holds no step")
    return found


def read_operations(path=OPERATIONS):
    """Steps of an operations file in file order, one a line, with # starting a comment."""
    return [step for part in read_slices(path) for step in part.steps]


# Stored words and expected outputs
def expected_reads(steps):
    """Every read step with its operands and the reference outputs; writes only update the words."""
    words = [None] * WORDS
    reads = []
    for step in steps:
        # Store a write
        if step.write:
            words[ones(step.WWL)[0]] = step.WBL
            continue

        # Look up both operands
        word_a, word_b = ones(step.RWLA)[0], ones(step.RWLB)[0]
        for port, word in (("RWLA", word_a), ("RWLB", word_b)):
            if words[word] is None:
                raise OperationsError(f"{step.where}: {port} reads word {word}, which was never written")
        a, b = words[word_a], words[word_b]
        reads.append(Read(step.where, word_a, word_b, a, b, step.CIN, reference(a, b, step.CIN)))
    return reads


# Vectors for the sign-off of the block cell
def assignments(name, value, width):
    """NAME[k]=bit for every bit of a bus, with its complement wire where it has one."""
    words = [f"{name}[{bit}]={value >> bit & 1}" for bit in range(width)]
    complement = COMPLEMENTS.get(name)
    if complement:
        words += [f"{complement}[{bit}]={1 - (value >> bit & 1)}" for bit in range(width)]
    return words


COMPLEMENTS = {"WWL": "WWLB", "RWLA": "RWLAB", "RWLB": "RWLBB"}
PORTS = ([f"{name}[{index}]" for name, width in (("WBL", BITS), ("WWL", WORDS), ("WWLB", WORDS), ("RWLA", WORDS),
                                                  ("RWLAB", WORDS), ("RWLB", WORDS), ("RWLBB", WORDS))
          for index in range(width)]
         + ["CIN", "CLK", "CLKB"] + [f"S[{bit}]" for bit in range(BITS)] + ["COUT", "GOUT", "POUT", "VDD", "VSS"])


def vectors(steps):
    """Input vectors of the operations, in static mode. A write sets its data and read selection
    with the wordline low, opens it and closes it, so that no latch closes while its data moves.
    Vectors are judged once every word has been written."""
    found, written = [], set()
    for step in steps:
        judged = "" if len(written) == WORDS else "? "
        inputs = (assignments("WBL", step.WBL, BITS) + assignments("RWLA", step.RWLA, WORDS)
                  + assignments("RWLB", step.RWLB, WORDS) + [f"CIN={step.CIN}"])
        if not step.write:
            found.append(judged + " ".join(inputs))
            continue
        word = ones(step.WWL)[0]
        found.append(judged + " ".join(assignments("WWL", 0, WORDS) + inputs))
        found.append(judged + " ".join(assignments("WWL", step.WWL, WORDS)))
        written.add(word)
        judged = "" if len(written) == WORDS else "? "
        found.append(judged + " ".join(assignments("WWL", 0, WORDS)))
    return found


def used_cells(path):
    """Library cells that a structural Verilog file instantiates, in order of first use."""
    path = Path(path)
    if not path.is_file():
        raise OperationsError(f"{path}: no block Verilog")
    cells = re.findall(r"^\s*(fa_\w+) \w+ \(", path.read_text(), re.M)
    if not cells:
        raise OperationsError(f"{path}: no instance of a library cell")
    return list(dict.fromkeys(cells))


def signoff_entry(steps, source, cells):
    models = ", ".join(f'"build/verilog/{cell}.v"' for cell in cells)
    lines = [f"# rf4x4_cla4 as a cell: written by fileadder.reference from {source}",
             "[[cell]]", 'name = "rf4x4_cla4"', "row = false", 'parasitics = "c"',
             'layout = "build/block/rf4x4_cla4.gds"', 'schematic = "build/block/rf4x4_cla4.spice"',
             'lef = ["build/block/rf4x4_cla4.lef"]', f"ports = \"{' '.join(PORTS)}\"",
             f'verilog = ["build/block/rf4x4_cla4.v", {models}]',
             'bias = {CLK = "vdd", CLKB = "0"}', "vectors = ["]
    lines += [f'  "{vector}",' for vector in vectors(steps)]
    lines += ["]", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fileadder.reference")
    parser.add_argument("operations", nargs="?", default=str(OPERATIONS))
    parser.add_argument("--signoff", help="write the block's [[cell]] entry with its vectors to this file")
    parser.add_argument("--verilog", default=str(ROOT / "build" / "block" / "rf4x4_cla4.v"),
                        help="the block's Verilog, whose cells the entry lists")
    args = parser.parse_args(argv)
    try:
        steps = read_operations(args.operations)
        reads = expected_reads(steps)
    except OperationsError as error:
        print(f"reference: {error}", file=sys.stderr)
        return 1
    if args.signoff:
        source = Path(args.operations).resolve().relative_to(ROOT)
        try:
            cells = used_cells(args.verilog)
        except OperationsError as error:
            print(f"reference: {error}", file=sys.stderr)
            return 1
        Path(args.signoff).write_text(signoff_entry(steps, source, cells))
        print(f"reference: {len(vectors(steps))} vectors written to {args.signoff}")
        return 0
    print("line   A  B  a     b     CIN  S     COUT GOUT POUT")
    for read in reads:
        line = read.where.rpartition(":")[2]
        expected = read.expected
        print(f"{line:>4}   {read.word_a}  {read.word_b}  {read.a:04b}  {read.b:04b}  {read.carry}    "
              f"{expected['S']:04b}  {expected['COUT']}    {expected['GOUT']}    {expected['POUT']}")
    print(f"{len(reads)} reads")
    return 0


if __name__ == "__main__":
    sys.exit(main())
