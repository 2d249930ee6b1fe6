"""Kit cell descriptions"""

import os
import re
from pathlib import Path

from fileadder import liberty
from fileadder.cells import Cell, CellError

PREFIX = "sg13g2_"
LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# Liberty operators the characteriser's expressions take
OPERATORS = {"*": " & ", "+": " | "}
PLAIN = re.compile(r"^[!()&|\s\w]+$")
CONSTANTS = ("0", "1")

_library = {}


def kit_liberty():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CellError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / LIBERTY
    if not path.is_file():
        raise CellError(f"{path}: the kit's Liberty file is missing")
    return path


def library(path=None):
    path = Path(path) if path else kit_liberty()
    if path not in _library:
        _library[path] = liberty.read(path)
    return _library[path]


def expression(text, where, constant=False):
    """A Liberty function in the characteriser's operators. With constant, the whole function may be 0 or 1,
    as a tie's is; XOR and constants inside an expression are refused."""
    converted = re.sub(r"[*+]", lambda match: OPERATORS[match.group(0)], text.strip().strip('"'))
    converted = re.sub(r"\s+", " ", converted).strip()
    if constant and converted in CONSTANTS:
        return converted
    if not converted or not PLAIN.match(converted) or re.search(r"\b[01]\b", converted):
        raise CellError(f"{where}: function {text!r} is beyond the characteriser")
    return converted


def is_kit(name):
    return name.startswith(PREFIX)


def cell(name, path=None):
    """A kit cell as the characteriser sees it: pins, functions, three-state and latch, and area."""
    group = library(path).find("cell", name)
    if group is None:
        raise CellError(f"{name}: not in the kit's Liberty file")
    inputs, outputs, function, three_state = [], [], {}, {}
    for pin in group.all("pin"):
        direction = pin.attributes.get("direction", "").strip('"')
        if direction == "input":
            inputs.append(pin.name)
        elif direction == "output":
            outputs.append(pin.name)
            where = f"{name} pin {pin.name}"
            function[pin.name] = expression(pin.attributes.get("function", ""), where, constant=True)
            if "three_state" in pin.attributes:
                three_state[pin.name] = expression(pin.attributes["three_state"], where)
        else:
            raise CellError(f"{name} pin {pin.name}: direction {direction!r} is beyond the characteriser")
    latch = {}
    found = group.find("latch")
    if found is not None:
        latch = {key: found.attributes.get(key, "").strip('"') for key in ("enable", "data_in")}
        if not all(latch.values()):
            raise CellError(f"{name}: its latch group lacks an enable or a data input")
    if group.find("ff") is not None or group.find("statetable") is not None:
        raise CellError(f"{name}: flip-flops and state tables are beyond the characteriser")
    try:
        area = float(group.attributes["area"])
    except (KeyError, ValueError):
        raise CellError(f"{name}: no area in the kit's Liberty file") from None

    # Ties have no input, and an output with inputs must follow one of them
    for output, text in function.items():
        if (text in CONSTANTS) != (not inputs):
            raise CellError(f"{name} pin {output}: function {text!r} with inputs {', '.join(inputs) or 'none'} "
                            "is beyond the characteriser")

    # driver_type is not copied. The kit marks sg13g2_tiehi open_drain and sg13g2_tielo open_source, which
    # is the opposite of the PMOS that pulls L_HI up and the NMOS that pulls L_LO down.
    return Cell(name=name, kind="logic", sites=0, inputs=tuple(inputs), outputs=tuple(outputs),
                function=function, three_state=three_state, latch=latch, area_um2=area)
