"""Comparison with the kit's nearest cells"""

import argparse
import hashlib
import json
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from fileadder import ROOT, liberty
from fileadder.cells import CELLS

CORNERS = (("typ_1p20V_25C", "Typical"), ("slow_1p08V_125C", "Slow"))
OURS = "build/lib/fileadder_{corner}.lib"
CORE_OURS = "build/lib/fileadder_core_{corner}.lib"
KIT = "build/lib/neighbours_{corner}.lib"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
KIT_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
SCHEMATIC = "build/spice/{cell}.spice"
CENTRAL = "build/signoff/central/report.json"
CORE = "build/signoff/core/report.json"
NEIGHBOURS = "build/signoff/neighbours/report.json"
OUT = "doc/neighbours.md"
SLEW = 0.0966
LOAD = 0.0234
EDGES = ("rise", "fall")
POINTS = ("first", "middle", "fanout")

# Internal energy has no unit of its own in Liberty: it is the capacitance unit times the voltage unit
# squared, so these units fix it at pJ
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1pW"}
CAPACITANCE_UNIT = ["1", "pf"]


class NeighboursError(Exception):
    pass


@dataclass(frozen=True)
class Tie:
    ours: str
    output: str

    @property
    def kit(self):
        return CELLS[self.ours].neighbour

    @property
    def part(self):
        return CELLS[self.ours].part


@dataclass(frozen=True)
class Pair(Tie):
    data: tuple = ()
    drive: str = ""
    counterparts: dict = field(default_factory=dict)


PAIRS = (
    Pair("fa_dml_nand2_af_1", "Y", ("A", "B"), "A"),
    Pair("fa_dml_inv_bu_1", "Y", ("A",), "A"),
    Pair("fa_rbldrv_1", "Z", ("A",), "A", {"RWLB": "TE_B"}),
    Pair("fa_latch_1", "Q", ("D",), "D", {"WWL": "GATE"}),
    Pair("fa_buf_1", "X", ("A",), "A"),
    Pair("fa_buf_4", "X", ("A",), "A"),
)


TIES = (Tie("fa_tiehi_1", "L_HI"), Tie("fa_tielo_1", "L_LO"))


@dataclass(frozen=True)
class Sources:
    ours: dict
    kit: dict
    central: Path
    neighbours: Path
    core_ours: dict
    core: Path

    @classmethod
    def default(cls, corners=CORNERS):
        return cls({name: ROOT / OURS.format(corner=name) for name, _ in corners},
                   {name: ROOT / KIT.format(corner=name) for name, _ in corners},
                   ROOT / CENTRAL, ROOT / NEIGHBOURS,
                   {name: ROOT / CORE_OURS.format(corner=name) for name, _ in corners}, ROOT / CORE)

    def ours_of(self, part):
        """Our Liberty files of the central or the core cells, and the name of the run that must have read them."""
        return (self.core_ours, "core") if part == "core" else (self.ours, "central")

    def report(self, run):
        return {"central": self.central, "core": self.core, "neighbours": self.neighbours}[run]


@dataclass
class Side:
    """One cell at one corner, in Liberty units (ns, pF, pJ, pW, um2)."""

    cell: str
    area: float
    leakage: float
    capacitance: dict
    fanout: float
    timing: dict
    energy: float
    constraints: dict
    curves: dict
    firsts: set
    enable: str = ""


@dataclass
class Found:
    """The three sign-off reports by run, the kit's median error by corner, and both sides of every pair
    and tie pair by (our cell, corner)."""

    reports: dict
    errors: dict
    sides: dict
    ties: dict


@dataclass
class TieSide:
    """One tie cell at one corner: area in um2, leakage in pW and the constant on its output."""

    cell: str
    area: float
    leakage: float
    level: str


# Picks
def largest(figures):
    """(key, value) of the largest value; among equal values, the lowest key."""
    if not figures:
        raise NeighboursError("nothing to pick the largest from")
    key = min(figures, key=lambda name: (-figures[name], name))
    return key, figures[key]


# Antenna cells: ours with the kit's, whose pin has no arc to characterise
ANTENNAS = (("fa_antenna_1", "sg13g2_antennanp"),)
DIODES = (("dantenna", "N+ diode to VSS"), ("dpantenna", "P+ diode to VDD"))
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


# Tables
def lookup(group, slew, load, where):
    """A delay, slew or energy table at one slew and load, linear in each between index points."""
    first, second, rows = liberty.table(group)
    try:
        return liberty.bilinear(first, second, rows, slew, load)
    except liberty.LibertyError as error:
        raise NeighboursError(f"{where}: {error}") from None


def first_point(group):
    first, second, _ = liberty.table(group)
    return first[0], second[0]


# Liberty
def read_library(path):
    try:
        library = liberty.read(path)
    except liberty.LibertyError as error:
        raise NeighboursError(str(error)) from None
    for name, unit in UNITS.items():
        if library.attributes.get(name) != unit:
            raise NeighboursError(f"{path}: {name} is {library.attributes.get(name)!r}, {unit} expected")
    if [value.lower() for value in library.complex.get("capacitive_load_unit", [[]])[0]] != CAPACITANCE_UNIT:
        raise NeighboursError(f"{path}: capacitive_load_unit is not 1 pF")
    return library


def find_cell(library, name, path):
    cell = library.find("cell", name)
    if cell is None:
        raise NeighboursError(f"{path}: no cell {name}")
    return cell


def timing_group(cell, pin_name, related, types, path):
    """The timing group of one arc whose type is one of types; a group without a type is combinational."""
    pin = cell.find("pin", pin_name)
    if pin is not None:
        for timing in pin.all("timing"):
            if (timing.attributes.get("related_pin") == related
                    and timing.attributes.get("timing_type", "combinational") in types):
                return timing
    raise NeighboursError(f"{path}: {cell.name} has no {' or '.join(types)} arc {related} to {pin_name}")


def table_group(group, kind, where):
    found = group.find(kind)
    if found is None:
        raise NeighboursError(f"{where} has no {kind} table")
    return found


def power_group(cell, output, related, path):
    pin = cell.find("pin", output)
    for power in pin.all("internal_power") if pin is not None else []:
        if power.attributes.get("related_pin") == related:
            return power
    raise NeighboursError(f"{path}: {cell.name} has no internal power {related} to {output}")


def number(group, name, where):
    try:
        return float(group.attributes[name])
    except KeyError:
        raise NeighboursError(f"{where} has no {name}") from None
    except ValueError:
        raise NeighboursError(f"{where}: {name} is not a number") from None


def input_capacitances(cell, path):
    pins = [pin for pin in cell.all("pin") if pin.attributes.get("direction") == "input"]
    return {pin.name: number(pin, "capacitance", f"{path}: {cell.name} pin {pin.name}") for pin in pins}


def delays(cell, pair, path, fanout):
    """Worst delay and transition over the data arcs by output edge and point, and the tables' first points."""
    loads = {"middle": (SLEW, LOAD), "fanout": (SLEW, fanout)}
    found = {}
    firsts = set()
    for edge in EDGES:
        for quantity, kind in (("delay", f"cell_{edge}"), ("transition", f"{edge}_transition")):
            for point in POINTS:
                figures = {}
                for related in pair.data:
                    where = f"{path}: {cell.name} arc {related} to {pair.output}"
                    group = table_group(timing_group(cell, pair.output, related, ("combinational",), path), kind, where)
                    firsts.add(first_point(group))
                    slew, load = first_point(group) if point == "first" else loads[point]
                    figures[related] = lookup(group, slew, load, f"{where} {kind}")
                found[edge, quantity, point] = largest(figures)[1]
    return found, firsts


def curves(cell, pair, path):
    """Delay against each load of the cell's own index at SLEW, worst over the data arcs."""
    found = {}
    for edge in EDGES:
        kind = f"cell_{edge}"
        groups = {}
        for related in pair.data:
            where = f"{path}: {cell.name} arc {related} to {pair.output}"
            groups[related] = (table_group(timing_group(cell, pair.output, related, ("combinational",), path),
                                           kind, where), where)
        loads = liberty.table(next(iter(groups.values()))[0])[1]
        found[edge] = [(load, largest({related: lookup(group, SLEW, load, f"{where} {kind}")
                                       for related, (group, where) in groups.items()})[1]) for load in loads]
    return found


def switching_energy(cell, pair, path):
    """Rise plus fall internal energy at SLEW and LOAD, the largest over the data arcs."""
    figures = {}
    for related in pair.data:
        power = power_group(cell, pair.output, related, path)
        where = f"{path}: {cell.name} internal power {related} to {pair.output}"
        figures[related] = sum(lookup(table_group(power, f"{edge}_power", where), SLEW, LOAD, where)
                               for edge in EDGES)
    return largest(figures)[1]


def constraints(cell, pair, path):
    """Setup and hold of the data pin at the enable's closing edge, by data edge: first point and worst."""
    latch = cell.find("latch")
    if latch is None:
        return "", {}
    enable = latch.attributes.get("enable", "")
    data = pair.data[0]
    found = {}
    for check in ("setup", "hold"):
        timing = timing_group(cell, data, enable, (f"{check}_falling", f"{check}_rising"), path)
        for edge in EDGES:
            where = f"{path}: {cell.name} {check} {data} to {enable}"
            rows = liberty.table(table_group(timing, f"{edge}_constraint", where))[2]
            found[check, edge, "first"] = rows[0][0]
            found[check, edge, "worst"] = largest({(row, column): value for row, values in enumerate(rows)
                                                   for column, value in enumerate(values)})[1]
    return enable, found


def measure(library, path, name, pair):
    cell = find_cell(library, name, path)
    where = f"{path}: {name}"
    capacitance = input_capacitances(cell, path)
    if pair.drive not in capacitance:
        raise NeighboursError(f"{where} has no input pin {pair.drive}")
    fanout = 4 * capacitance[pair.drive]
    enable, checks = constraints(cell, pair, path)
    timing, firsts = delays(cell, pair, path, fanout)
    return Side(name, number(cell, "area", where), number(cell, "cell_leakage_power", where), capacitance,
                fanout, timing, switching_energy(cell, pair, path), checks, curves(cell, pair, path), firsts,
                enable)


def measure_tie(library, path, tie, name):
    cell = find_cell(library, name, path)
    where = f"{path}: {name}"
    others = [pin.name for pin in cell.all("pin") if pin.name != tie.output]
    if others:
        raise NeighboursError(f"{where} has pins {', '.join(others)} beside {tie.output}; a tie has one")
    pin = cell.find("pin", tie.output)
    if pin is None or pin.attributes.get("direction") != "output":
        raise NeighboursError(f"{where} has no output pin {tie.output}")
    level = pin.attributes.get("function", "")
    if level not in ("0", "1"):
        raise NeighboursError(f"{where}: {tie.output} is {level!r}, not a constant 0 or 1")
    return TieSide(name, number(cell, "area", where), number(cell, "cell_leakage_power", where), level)


# Schematics
def spice_number(text, where):
    match = re.fullmatch(r"([-+\d.eE]+)([fpnum]?)", text.strip().lower())
    try:
        return float(match[1]) * SUFFIXES.get(match[2], 1.0)
    except (TypeError, ValueError):
        raise NeighboursError(f"{where}: {text!r} is not a number") from None


def diode_areas(path, name):
    """Summed area in um2 of each diode model in one subcircuit of a SPICE or CDL file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NeighboursError(f"{path}: cannot read the schematic ({error.strerror})") from None
    body = re.search(rf"^\.subckt\s+{name}\b.*?$(.*?)^\.ends\b", text, re.M | re.S | re.I)
    if body is None:
        raise NeighboursError(f"{path}: no complete subcircuit {name}")
    areas = {}
    for line in body.group(1).splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("D"):
            continue
        where = f"{path}: {name} diode {words[0]}"
        if len(words) < 4:
            raise NeighboursError(f"{where} has no model")
        values = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
        if "a" not in values:
            raise NeighboursError(f"{where} has no area")
        multiplier = spice_number(values.get("m", "1"), where)
        areas[words[3]] = areas.get(words[3], 0.0) + multiplier * spice_number(values["a"], where) * 1e12
    return areas


# Sign-off reports
def read_report(path):
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise NeighboursError(f"{path}: cannot read the report ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise NeighboursError(f"{path}: not a sign-off report ({error})") from None
    if not (isinstance(report, dict) and isinstance(report.get("verdict"), str)
            and isinstance(report.get("checks"), dict) and isinstance(report.get("figures", {}), dict)
            and isinstance(report.get("inputs", {}), dict)):
        raise NeighboursError(f"{path}: not a sign-off report with a verdict and checks")
    return report


def verdict(report):
    """The run's verdict, with the checks that failed or stay open in parentheses."""
    failed = sorted(name for name, check in report["checks"].items()
                    if isinstance(check, dict) and check.get("status") in ("fail", "open"))
    return f"{report['verdict']} ({', '.join(failed)})" if failed else report["verdict"]


def relative(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def check_signed(library_path, report, report_path):
    """Fail on a Liberty file that differs from the one the run read."""
    recorded = report.get("inputs", {}).get(relative(library_path))
    if recorded is None:
        raise NeighboursError(f"{report_path}: the run did not read {relative(library_path)}")
    if hashlib.sha256(Path(library_path).read_bytes()).hexdigest() != recorded:
        raise NeighboursError(f"{library_path}: changed since the run of {report_path}; run signoff again")


def median_error(report, corner, path):
    name = f"kit_median_error_{corner}_extracted_pct"
    value = report.get("figures", {}).get(name)
    if isinstance(value, dict):
        value = value.get("value")
    if not isinstance(value, (int, float)):
        raise NeighboursError(f"{path}: no figure {name}")
    return float(value)


# Collection
def collect(sources, pairs=PAIRS, corners=CORNERS, ties=TIES):
    """Both cells of every pair and tie pair at every corner, and the three sign-off reports by run."""
    reports = {"central": read_report(sources.central), "core": read_report(sources.core),
               "neighbours": read_report(sources.neighbours)}
    parts = {pair.part for pair in (*pairs, *ties)}
    found = Found(reports, {}, {}, {})
    for corner, _ in corners:
        kit_path = sources.kit[corner]
        kit = read_library(kit_path)

        # Refuse Liberty files that the runs did not sign off
        check_signed(kit_path, reports["neighbours"], sources.neighbours)
        found.errors[corner] = median_error(reports["neighbours"], corner, sources.neighbours)
        ours = {}
        for part in sorted(parts):
            files, run = sources.ours_of(part)
            ours[part] = read_library(files[corner]), files[corner]
            check_signed(files[corner], reports[run], sources.report(run))

        # Measure both cells of each pair
        for pair in pairs:
            library, path = ours[pair.part]
            found.sides[pair.ours, corner] = (measure(library, relative(path), pair.ours, pair),
                                              measure(kit, relative(kit_path), pair.kit, pair))

        # Measure both ties of each tie pair, which must hold the same level
        for tie in ties:
            library, path = ours[tie.part]
            both = (measure_tie(library, relative(path), tie, tie.ours),
                    measure_tie(kit, relative(kit_path), tie, tie.kit))
            if both[0].level != both[1].level:
                raise NeighboursError(f"{tie.ours} ties {tie.output} to {both[0].level} and {tie.kit} to "
                                      f"{both[1].level}")
            found.ties[tie.ours, corner] = both
    return found


def kit_file(name, **fields):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NeighboursError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / name.format(**fields)


def collect_antennas(sources, antennas=ANTENNAS, corners=CORNERS):
    """(label, [(ours, kit) at each corner]) of area, pin capacitance and diode areas of every antenna pair."""
    found = {}
    for ours, kit in antennas:
        figures = {}
        for corner, _ in corners:
            ours_path, kit_path = sources.ours[corner], kit_file(KIT_LIBERTY, corner=corner)
            sides = []
            for path, name in ((ours_path, ours), (kit_path, kit)):
                cell = find_cell(read_library(path), name, relative(path))
                where = f"{relative(path)}: {name}"
                capacitance = input_capacitances(cell, relative(path))
                if "A" not in capacitance:
                    raise NeighboursError(f"{where} has no input pin A")
                sides.append((number(cell, "area", where), 1000 * capacitance["A"]))
            figures.setdefault("Area (um2)", []).append((sides[0][0], sides[1][0]))
            figures.setdefault("A capacitance (fF)", []).append((sides[0][1], sides[1][1]))
        diodes = (diode_areas(ROOT / SCHEMATIC.format(cell=ours), ours), diode_areas(kit_file(KIT_CDL), kit))
        for model, text in DIODES:
            label = f"{text}, `{model}` (um2)"
            figures[label] = [(diodes[0].get(model), diodes[1].get(model))] * len(corners)
        found[ours, kit] = list(figures.items())
    return found


# Report
def significant(value, digits=3):
    """value to a fixed number of significant figures, without an exponent."""
    if value == 0:
        return "0"
    places = digits - 1 - math.floor(math.log10(abs(value)))
    rounded = round(value, places)

    # Drop a place where rounding carries into the next decade (0.09996 is 0.100, not 0.1000)
    if abs(rounded) >= 10 ** (digits - places):
        places -= 1
        rounded = round(value, places)
    return f"{rounded:.{max(places, 0)}f}"


def ratio(ours, kit):
    if ours is None or kit is None or ours <= 0 or kit <= 0:
        return "–"
    return significant(ours / kit)


def pin_pairs(pair, ours, kit):
    """(our pin, the kit's pin) for every input of either cell; None where a cell lacks it."""
    matched = []
    for pin in ours.capacitance:
        other = pair.counterparts.get(pin, pin)
        matched.append((pin, other if other in kit.capacitance else None))
    taken = {other for _, other in matched}
    return matched + [(None, pin) for pin in kit.capacitance if pin not in taken]


def pin_label(ours_pin, kit_pin):
    if ours_pin and kit_pin and ours_pin != kit_pin:
        return f"{ours_pin} / {kit_pin}"
    return ours_pin or kit_pin


def rows(pair, corners, sides):
    """(label, [(ours, kit) at each corner]) in ps, fF, fJ, pW and um2."""
    both = [sides[pair.ours, corner] for corner, _ in corners]
    found = []

    def add(label, ours, kit=None):
        kit = kit or ours
        found.append((label, [(ours(first), kit(second)) for first, second in both]))

    def capacitance(pin):
        return lambda side: None if pin is None or pin not in side.capacitance else 1000 * side.capacitance[pin]

    add("Area (um2)", lambda side: side.area)
    for ours_pin, kit_pin in pin_pairs(pair, *both[0]):
        add(f"{pin_label(ours_pin, kit_pin)} capacitance (fF)", capacitance(ours_pin), capacitance(kit_pin))
    add("Fanout-of-4 load (fF)", lambda side: 1000 * side.fanout)

    # Timing by output edge at the three points
    names = {"first": "first point", "middle": f"{1000 * SLEW:g} ps and {1000 * LOAD:g} fF",
             "fanout": "fanout of 4"}
    for quantity in ("delay", "transition"):
        for edge in EDGES:
            for point in POINTS:
                add(f"{pair.output} {edge} {quantity}, {names[point]} (ps)",
                    lambda side, key=(edge, quantity, point): 1000 * side.timing[key])
    add("Internal energy, rise plus fall (fJ)", lambda side: 1000 * side.energy)
    add("Leakage (pW)", lambda side: side.leakage)

    # Latch constraints
    if all(ours.constraints and kit.constraints for ours, kit in both):
        for check in ("setup", "hold"):
            for edge in EDGES:
                for point, name in (("first", "first point"), ("worst", "worst")):
                    add(f"{check.capitalize()}, {pair.data[0]} {edge}, {name} (ps)",
                        lambda side, key=(check, edge, point): 1000 * side.constraints[key])
    return found


def cell_text(value):
    return "–" if value is None else significant(value)


def first_points(sides):
    """Every distinct first slew and load among the delay tables, in ps and fF."""
    return sorted({(1000 * slew, 1000 * load) for both in sides.values() for side in both
                   for slew, load in side.firsts})


def figure_table(corners, labelled):
    """Markdown rows of a pair's table from (label, [(ours, kit) at each corner])."""
    lines = ["| Figure | " + " | ".join(f"{label} ours | {label} kit | {label} ratio" for _, label in corners) + " |",
             "|---" * (1 + 3 * len(corners)) + "|"]
    for label, values in labelled:
        cells = [f"{cell_text(ours)} | {cell_text(kit)} | {ratio(ours, kit)}" for ours, kit in values]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


def tie_rows(tie, corners, ties):
    both = [ties[tie.ours, corner] for corner, _ in corners]
    return [(label, [(get(ours), get(kit)) for ours, kit in both])
            for label, get in (("Area (um2)", lambda side: side.area), ("Leakage (pW)", lambda side: side.leakage))]


def markdown(sources, found, pairs=PAIRS, corners=CORNERS, plots=True, antennas=None, ties=TIES):
    reports, errors, sides = found.reports, found.errors, found.sides
    corner_names = ", ".join(f"{label.lower()} is {name}" for name, label in corners)

    def files(paths):
        return " and ".join(f"`{relative(paths[name])}`" for name, _ in corners)

    inputs = [relative(paths[name]) for paths in (sources.ours, sources.core_ours, sources.kit) for name, _ in corners]
    if antennas:
        inputs += [KIT_LIBERTY.format(corner="CORNER"), KIT_CDL, SCHEMATIC.format(cell="CELL")]
    inputs = ", ".join(inputs + [relative(sources.central), relative(sources.core)]) + \
        f" and {relative(sources.neighbours)}"
    lines = [f"<!-- written by make neighbours (python3 -m fileadder.neighbours) from {inputs} -->",
             "# Kit neighbours", "",
             "Each central cell, and each core cell of release 2, is compared here with the nearest cell of the kit's "
             "standard-cell library (`sg13g2_stdcell`). Both cells of a pair were characterised by "
             "`fileadder.characterise` from their extracted layouts, with the same testbenches, thresholds and index "
             "refinement, so the differences below come from the cells and not from the method.", "",
             "| Our cell | Kit's cell | Output compared | Data arcs | Fanout-of-4 pin |",
             "|---|---|---|---|---|"]
    lines += [f"| `{pair.ours}` | `{pair.kit}` | {pair.output} | {', '.join(pair.data)} | {pair.drive} |"
              for pair in pairs]

    # Describe the points and loads from the tables themselves
    points = first_points(sides)
    first = (f" ({significant(points[0][0])} ps and {significant(points[0][1])} fF in every table)"
             if len(points) == 1 else "")
    indexes = ("Every timing group has an index of its own, refined from the kit's where interpolation strays "
               "(doc/datasheet.md, Table index), so each table is read on its own load index.")
    lines += ["", "## Reading the tables", "",
              f"Every figure was read from the cell's own Liberty file at its corner ({corner_names}). Our central "
              f"cells' files are {files(sources.ours)}, our core cells' are {files(sources.core_ours)}, and the kit "
              f"cells' are {files(sources.kit)}. The ratio is ours over the kit's, and every figure is rounded to "
              "three significant figures.", "",
              "Delays and output transitions are given at three points of each cell's own table:", "",
              f"- the first point, which is the first slew with the first load{first},",
              f"- a slew of {1000 * SLEW:g} ps with a load of {1000 * LOAD:g} fF,",
              f"- the fanout-of-4 load at a slew of {1000 * SLEW:g} ps.", "",
              "The fanout-of-4 load is four times the capacitance of the cell's own pin named in the table above, "
              "and the table is interpolated linearly in load between the two index points around it. "
              f"{indexes}", "",
              "Where a cell has more than one data arc, as the NAND2 has from A and B, the larger figure of the arcs "
              "is given. Edges are named by the output, because our read driver inverts and the kit's "
              "`sg13g2_ebufn_2` does not. CLK of the NAND2 and the inverter is held in static mode and has no arc, "
              "and our latch's QN has no counterpart, so neither is compared.", "",
              f"The internal energy is the rise plus the fall energy of the data arc at {1000 * SLEW:g} ps and "
              f"{1000 * LOAD:g} fF. Liberty gives it in pJ (its capacitance unit of 1 pF times its voltage unit of "
              "1 V squared), and the tables give it in fJ. Leakage is the cell's `cell_leakage_power`."]
    latches = [sides[pair.ours, corners[0][0]] for pair in pairs if sides[pair.ours, corners[0][0]][0].enable]
    if latches:
        ours, kit = latches[0]
        lines += ["", f"Setup and hold are those of the data pin against the closing edge of the enable ({ours.enable} "
                  f"falling for `{ours.cell}`, {kit.enable} falling for `{kit.cell}`), for a rising and a falling "
                  "data edge. The first point is the first data slew with the first enable slew, and the worst is "
                  "the largest value over the whole table."]
    if ties:
        names = " and ".join(f"`{tie.ours}` with `{tie.kit}`" for tie in ties)
        lines += ["", f"The tie cells ({names}) have no input, so they have no arc, no pin capacitance and no energy "
                  "table, and only their area and leakage are compared. The output level under 1 uA of load is "
                  "not compared. The core run judges ours in its rows `tiehi_level` and `tielo_level`, but neither "
                  "the kit's Liberty file nor the neighbours run gives a level for the kit's ties."]
    lines += ["", "A dash stands for a pin that the other cell does not have, or for a ratio of two figures that "
              "are not both positive."]

    # Sign-off of the three runs
    central, core, kit_report = reports["central"], reports["core"], reports["neighbours"]
    lines += ["", "## Sign-off", "",
              f"The central run is `signoff run signoff/central.toml`, the core run, which reads our core cells' "
              f"Liberty files, is `signoff run signoff/core.toml`, and the neighbours run is `signoff run "
              f"signoff/neighbours.toml` (signoff {central.get('version', '?')}). Until release 2 is complete, the "
              "core run can at best be OPEN, because the rows of the cells and the block not built yet are listed "
              "in `signoff/pending`. The kit's median error is the reference check of the neighbours run, the "
              "median difference between the kit cells' characterised delays and slews and the kit's own Liberty "
              "tables at that corner. A run that is not a pass names its failed and open checks in parentheses. "
              "After you rebuild a library, run its sign-off again before `make neighbours`, because it refuses a "
              "Liberty file whose digest differs from the one that its run recorded.", "",
              "| Corner | Central run | Core run | Neighbours run | Kit's median error (%) |", "|---|---|---|---|---|"]
    lines += [f"| {name} | {verdict(central)} | {verdict(core)} | {verdict(kit_report)} | {significant(errors[name])} |"
              for name, _ in corners]

    # One table per pair
    for pair in pairs:
        lines += ["", f"## {pair.ours} and {pair.kit}", "", *figure_table(corners, rows(pair, corners, sides))]

    # Antenna cells, read from Liberty and the schematics
    for (ours, kit), labelled in (antennas or {}).items():
        lines += ["", f"## {ours} and {kit}", "",
                  f"`{kit}` has no arc, so it was not characterised here. Its area and the capacitance of A are read "
                  f"from the kit's own Liberty file at each corner (`{KIT_LIBERTY.format(corner='CORNER')}` under "
                  f"the PDK), and ours from our file. The diode areas are the `a` parameters of the diodes in "
                  f"each cell's schematic, `{SCHEMATIC.format(cell=ours)}` and the kit's `{Path(KIT_CDL).name}`.",
                  "", *figure_table(corners, labelled)]

    # Tie cells
    for tie in ties:
        lines += ["", f"## {tie.ours} and {tie.kit}", "", *figure_table(corners, tie_rows(tie, corners, found.ties))]

    # Figures
    if plots:
        lines += ["", "## Delay against load", "",
                  f"Each figure shows the delay of both output edges of both cells against load at a slew of "
                  f"{1000 * SLEW:g} ps and the {corners[0][0]} corner, at the load points of each cell's own index. "
                  "Both axes are logarithmic, and the dotted lines mark the two fanout-of-4 loads.", ""]
        for pair in pairs:
            lines += [f"![{pair.ours} and {pair.kit}](neighbours/{pair.ours}.png)", ""]
    else:
        lines.append("")
    return "\n".join(lines)


def draw(sides, folder, pairs=PAIRS, corners=CORNERS):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    folder.mkdir(parents=True, exist_ok=True)
    corner = corners[0][0]
    for pair in pairs:
        ours, kit = sides[pair.ours, corner]
        figure, axes = plot.subplots(figsize=(6, 4), dpi=100)
        for side, style, colour in ((ours, "-", "#4a78c0"), (kit, "--", "#c05a4a")):
            for edge, marker in (("rise", "o"), ("fall", "s")):
                loads, values = zip(*side.curves[edge])
                axes.plot([1000 * load for load in loads], [1000 * value for value in values], linestyle=style,
                          marker=marker, markersize=4, color=colour, label=f"{side.cell} {pair.output} {edge}")
            axes.axvline(1000 * side.fanout, color=colour, linestyle=":", linewidth=1)
        axes.set_xscale("log")
        axes.set_yscale("log")
        axes.set_xlabel("load (fF)")
        axes.set_ylabel("delay (ps)")
        axes.set_title(f"{pair.ours} and {pair.kit}, {corner}, slew {1000 * SLEW:g} ps", fontsize=10)
        axes.legend(fontsize=8)
        axes.grid(alpha=0.3)
        figure.tight_layout()
        figure.savefig(folder / f"{pair.ours}.png", metadata={"Software": None})
        plot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fileadder.neighbours")
    parser.add_argument("--out", default=str(ROOT / OUT), help="the markdown file; figures go beside it")
    args = parser.parse_args(argv)
    out = Path(args.out)
    sources = Sources.default()
    try:
        found = collect(sources)
        antennas = collect_antennas(sources)
        text = markdown(sources, found, antennas=antennas)
    except NeighboursError as error:
        print(f"neighbours: {error}", file=sys.stderr)
        return 1

    # Write the figures beside the markdown, in a folder of its name
    out.parent.mkdir(parents=True, exist_ok=True)
    draw(found.sides, out.parent / out.stem)
    out.write_text(text)
    print(f"neighbours: {len(PAIRS)} pairs, {len(ANTENNAS)} antenna pair and {len(TIES)} tie pairs at "
          f"{len(CORNERS)} corners written to {out}, "
          f"figures in {out.parent / out.stem}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
