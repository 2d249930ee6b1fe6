"""Cell descriptions"""

import math
from dataclasses import dataclass, field
from pathlib import Path

RAILS = ("VDD", "VSS")
PMOS = "sg13_lv_pmos"
NMOS = "sg13_lv_nmos"
DIODE = "dantenna"

# Sizes from a DC sweep at 1.2 V, tt, 25 C (largest smallest noise margin, CLK held)
MIN_WIDTH = 0.15
NAND2_AF_NMOS = 0.18
INV_BU_PMOS = 0.43

# Second drive: the opposite network scaled to the kit's _1 cell, the beside network at minimum width, and
# the precharge devices from the sizing study's search for the least cycle of an eight-stage chain
NAND2_AF_2_NMOS = 0.74
NAND2_AF_2_PRECHARGE = 1.20
INV_BU_2_PMOS = 0.90
INV_BU_2_PRECHARGE = 0.45

# A wider device is drawn as equal fingers, side by side on one gate
WIDEST_FINGER = 0.90
MOST_FINGERS = 4

# Read driver stacks at the template's widest single finger, P over N as in the kit's inverters
RBLDRV_PMOS = 0.90
RBLDRV_NMOS = 0.60

# Latch write gate and QN inverter; the clocked feedback inverter is at minimum width
LATCH_PASS_PMOS = 0.45
LATCH_PASS_NMOS = 0.30
LATCH_OUT_PMOS = 0.45
LATCH_OUT_NMOS = 0.30

# Buffers: an inverter into an output inverter, P over N as in the latch's output stage. The _4 output stage
# is four times the _1 one and drives the core block's clocks, about 24 gate pins.
BUF_1_FIRST = (0.30, 0.20)
BUF_1_OUTPUT = (0.45, 0.30)
BUF_4_FIRST = (0.45, 0.30)
BUF_4_OUTPUT = (1.80, 1.20)

# Tie cells: the output device at minimum width, its gate held by a second device that the output turns on
TIE_WIDTH = 0.15

# Antenna diode at the smallest size that the kit's dantenna PCell draws, 0.2304 um2, which is past the
# 0.16 um2 step of the technology LEF's diffusion limits
ANTENNA_WIDTH = 0.48
ANTENNA_LENGTH = 0.48


class CellError(Exception):
    pass


def fingers(width):
    """Finger widths of a device: the fewest equal fingers that are no wider than the widest."""
    count = math.ceil(width / WIDEST_FINGER - 1e-9)
    if count > MOST_FINGERS:
        raise CellError(f"a {width:g} um device is wider than {MOST_FINGERS} fingers of {WIDEST_FINGER:g} um")
    finger = round(width / count, 3)
    if abs(finger * 1000 - round(finger * 1000 / 5) * 5) > 1e-6 or abs(finger * count - width) > 1e-9:
        raise CellError(f"a {width:g} um device does not split into {count} fingers on the 5 nm grid")
    return (finger,) * count


def alternating(first, second, count):
    return tuple(first if index % 2 == 0 else second for index in range(count))


NAND2_AF_2_FINGERS = fingers(NAND2_AF_2_PRECHARGE)
INV_BU_2_FINGERS = fingers(INV_BU_2_PRECHARGE)


@dataclass(frozen=True)
class Row:
    """One diffusion row: nets between gate columns, and a width per column (None: no device)."""

    nets: tuple
    widths: tuple

    def devices(self):
        for column, width in enumerate(self.widths):
            if width is not None:
                yield column, self.nets[column], self.nets[column + 1], width


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str
    sites: int
    inputs: tuple = ()
    outputs: tuple = ()
    columns: tuple = ()
    pmos: Row = None
    nmos: Row = None
    function: dict = field(default_factory=dict)
    three_state: dict = field(default_factory=dict)
    contention: dict = field(default_factory=dict)
    neighbour: str = ""
    clock_hold: str = ""
    latch: dict = field(default_factory=dict)
    pass_gate: dict = field(default_factory=dict)
    tracks: dict = field(default_factory=dict)
    bridges: dict = field(default_factory=dict)
    diode: tuple = ()
    area_um2: float = 0.0
    part: str = ""

    def folder(self, root, view):
        """The cell's folder of one view: the core cells' views sit apart from the central cells'."""
        return Path(root) / view / self.part if self.part else Path(root) / view

    @property
    def ports(self):
        return self.inputs + self.outputs + RAILS

    def gate_nets(self):
        """Every net on a gate column, split columns' pairs included, in column order without repeats."""
        nets = [net for column in self.columns for net in (column if isinstance(column, tuple) else (column,))]
        return [net for net in dict.fromkeys(nets) if net]

    def gate(self, kind, column):
        """Gate net of one row in a column; a split column holds a (P, N) pair of nets."""
        net = self.columns[column]
        if isinstance(net, tuple):
            return net[0] if kind == "p" else net[1]
        return net

    def transistors(self):
        """(name, model, drain, gate, source, bulk, width) for every device, P row first."""
        for kind, model, row, bulk in (("p", PMOS, self.pmos, "VDD"), ("n", NMOS, self.nmos, "VSS")):
            if row is None:
                continue
            for column, left, right, width in row.devices():
                yield f"X{kind.upper()}{column}", model, left, self.gate(kind, column), right, bulk, width

    def diodes(self):
        """(name, model, anode, cathode, width, length) of the cell's diode, anode on the substrate."""
        if self.diode:
            width, length = self.diode
            yield "D0", DIODE, "VSS", self.inputs[0], width, length


def buffer(name, first, output, neighbour):
    """Two inverters on a shared rail node, the output stage in fingers."""
    p_fingers, n_fingers = fingers(output[0]), fingers(output[1])
    if len(p_fingers) != len(n_fingers):
        raise CellError(f"{name}: the output stage has {len(p_fingers)} P and {len(n_fingers)} N fingers")
    count = len(p_fingers)
    return Cell(
        name=name,
        kind="logic",
        sites=3 + count,
        inputs=("A",),
        outputs=("X",),
        columns=("A",) + ("mid",) * count,
        pmos=Row(("mid",) + alternating("VDD", "X", count + 1), (first[0],) + p_fingers),
        nmos=Row(("mid",) + alternating("VSS", "X", count + 1), (first[1],) + n_fingers),
        function={"X": "A"},
        # The inner node's strap runs left, clear of the output's node beside its gates
        tracks={"mid": 0},
        neighbour=neighbour,
        part="core",
    )


def tie(name, output, level, neighbour):
    """The output device on the rail of its level, its gate held by the opposite device, whose gate is the
    output."""
    drive = Row((("VDD",) if level == "1" else ("VSS",)) + (output, None), (TIE_WIDTH, None))
    hold = Row((None, "held") + (("VSS",) if level == "1" else ("VDD",)), (None, TIE_WIDTH))
    return Cell(
        name=name,
        kind="logic",
        sites=4,
        outputs=(output,),
        columns=("held", output),
        pmos=drive if level == "1" else hold,
        nmos=hold if level == "1" else drive,
        function={output: level},
        neighbour=neighbour,
        part="core",
    )


CELLS = {
    "fa_dml_nand2_af_1": Cell(
        name="fa_dml_nand2_af_1",
        kind="logic",
        sites=5,
        inputs=("A", "B", "CLK"),
        outputs=("Y",),
        columns=("A", "B", "CLK"),
        # Pull-up and precharge in parallel, at the kit's minimum width
        pmos=Row(("VDD", "Y", "VDD", "Y"), (MIN_WIDTH, MIN_WIDTH, MIN_WIDTH)),
        # Pull-down stack with the footer next to VSS
        nmos=Row(("Y", "n1", "n2", "VSS"), (NAND2_AF_NMOS, NAND2_AF_NMOS, NAND2_AF_NMOS)),
        function={"Y": "!(A & B & CLK)"},
        neighbour="sg13g2_nand2_1",
        clock_hold="vdd",
    ),
    "fa_dml_inv_bu_1": Cell(
        name="fa_dml_inv_bu_1",
        kind="logic",
        sites=4,
        inputs=("A", "CLK"),
        outputs=("Y",),
        columns=("A", "CLK"),
        pmos=Row(("VDD", "Y", None), (INV_BU_PMOS, None)),
        # Pull-down and precharge in parallel, at the kit's minimum width
        nmos=Row(("VSS", "Y", "VSS"), (MIN_WIDTH, MIN_WIDTH)),
        function={"Y": "!A"},
        # Pull-up and precharge device both on
        contention={"Y": "CLK & !A"},
        neighbour="sg13g2_inv_1",
        clock_hold="0",
    ),
    "fa_dml_nand2_af_2": Cell(
        name="fa_dml_nand2_af_2",
        kind="logic",
        sites=4 + len(NAND2_AF_2_FINGERS),
        inputs=("A", "B", "CLK"),
        outputs=("Y",),
        columns=("A", "B") + ("CLK",) * len(NAND2_AF_2_FINGERS),
        # Precharge fingers share one drain on Y beside the pull-up devices
        pmos=Row(alternating("VDD", "Y", 3 + len(NAND2_AF_2_FINGERS)), (MIN_WIDTH, MIN_WIDTH) + NAND2_AF_2_FINGERS),
        nmos=Row(("Y", "n1", "n2", "VSS") + (None,) * (len(NAND2_AF_2_FINGERS) - 1),
                 (NAND2_AF_2_NMOS,) * 3 + (None,) * (len(NAND2_AF_2_FINGERS) - 1)),
        function={"Y": "!(A & B & CLK)"},
        neighbour="sg13g2_nand2_1",
        clock_hold="vdd",
    ),
    "fa_dml_inv_bu_2": Cell(
        name="fa_dml_inv_bu_2",
        kind="logic",
        sites=3 + len(INV_BU_2_FINGERS),
        inputs=("A", "CLK"),
        outputs=("Y",),
        columns=("A",) + ("CLK",) * len(INV_BU_2_FINGERS),
        pmos=Row(("VDD", "Y") + (None,) * len(INV_BU_2_FINGERS), (INV_BU_2_PMOS,) + (None,) * len(INV_BU_2_FINGERS)),
        nmos=Row(alternating("VSS", "Y", 2 + len(INV_BU_2_FINGERS)), (MIN_WIDTH,) + INV_BU_2_FINGERS),
        function={"Y": "!A"},
        # Pull-up and precharge device both on
        contention={"Y": "CLK & !A"},
        neighbour="sg13g2_inv_1",
        clock_hold="0",
    ),
    "fa_rbldrv_1": Cell(
        name="fa_rbldrv_1",
        kind="logic",
        sites=4,
        inputs=("A", "RWL", "RWLB"),
        outputs=("Z",),
        # Enable devices next to Z, their gates split in the second column
        columns=("A", ("RWLB", "RWL")),
        pmos=Row(("VDD", "p1", "Z"), (RBLDRV_PMOS, RBLDRV_PMOS)),
        nmos=Row(("VSS", "n1", "Z"), (RBLDRV_NMOS, RBLDRV_NMOS)),
        function={"Z": "!A"},
        three_state={"Z": "!RWL | RWLB"},
        neighbour="sg13g2_ebufn_2",
    ),
    "fa_latch_1": Cell(
        name="fa_latch_1",
        kind="logic",
        sites=7,
        inputs=("D", "WWL", "WWLB"),
        outputs=("Q", "QN"),
        # QN inverter, clocked feedback inverter onto the storage node Q, a diffusion break,
        # and the write gate. The break carries the poly that joins the two WWLB gates.
        columns=("Q", "QN", ("WWL", "WWLB"), None, ("WWLB", "WWL")),
        pmos=Row(("QN", "VDD", "p1", "Q", "Q", "D"),
                 (LATCH_OUT_PMOS, MIN_WIDTH, MIN_WIDTH, None, LATCH_PASS_PMOS)),
        nmos=Row(("QN", "VSS", "n1", "Q", "Q", "D"),
                 (LATCH_OUT_NMOS, MIN_WIDTH, MIN_WIDTH, None, LATCH_PASS_NMOS)),
        function={"Q": "IQ", "QN": "IQN"},
        latch={"enable": "WWL", "data_in": "D"},
        # D reaches Q through the write gate alone, so Q's edge from D carries D's own ramp and Q's load
        # limit comes from the WWL edges
        pass_gate={"Q": "D"},
        bridges={"WWLB": (2, 4)},
        # Q's strap runs left to its track, clear of the wordline pads
        tracks={"QN": 0, "Q": 2, "WWL": 3, "WWLB": 5, "D": 6},
        neighbour="sg13g2_dlhq_1",
    ),
    "fa_tap_1": Cell(name="fa_tap_1", kind="tap", sites=2),
    "fa_buf_1": buffer("fa_buf_1", BUF_1_FIRST, BUF_1_OUTPUT, "sg13g2_buf_1"),
    "fa_buf_4": buffer("fa_buf_4", BUF_4_FIRST, BUF_4_OUTPUT, "sg13g2_buf_4"),
    "fa_tiehi_1": tie("fa_tiehi_1", "L_HI", "1", "sg13g2_tiehi"),
    "fa_tielo_1": tie("fa_tielo_1", "L_LO", "0", "sg13g2_tielo"),
    # The diode's contact needs 0.30 um of Activ, more than one site leaves between neighbours
    "fa_antenna_1": Cell(
        name="fa_antenna_1",
        kind="antenna",
        sites=2,
        inputs=("A",),
        diode=(ANTENNA_WIDTH, ANTENNA_LENGTH),
        neighbour="sg13g2_antennanp",
    ),
    "fa_fill_1": Cell(name="fa_fill_1", kind="fill", sites=1),
    "fa_fill_2": Cell(name="fa_fill_2", kind="fill", sites=2),
    "fa_fill_4": Cell(name="fa_fill_4", kind="fill", sites=4),
}


def get(name):
    try:
        return CELLS[name]
    except KeyError:
        raise CellError(f"no cell named {name}; the cells are {', '.join(CELLS)}") from None
