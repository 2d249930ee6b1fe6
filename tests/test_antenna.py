"""Antenna area tests"""

import os
import re
from pathlib import Path

import pytest

from fileadder import antenna, build, cells, rules, template, views

CASES = Path(__file__).parent / "cases"
NAND2 = cells.CELLS["fa_dml_nand2_af_1"]
LATCH = cells.CELLS["fa_latch_1"]
ANTENNA = cells.CELLS["fa_antenna_1"]
LOGIC = [cell for cell in cells.CELLS.values() if cell.kind == "logic"]
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    print(f"building {len(LOGIC)} logic cells and {ANTENNA.name} in {out}")
    build.build([cell.name for cell in LOGIC] + [ANTENNA.name], out)
    return out


def pin_statements(text, pin):
    """The statements of one PIN ahead of its PORT."""
    found = re.search(rf"^  PIN {pin}\n(.*?)^    PORT$", text, re.M | re.S)
    assert found, f"no PIN {pin}"
    return [line.strip() for line in found.group(1).splitlines()]


def figures(text, pin):
    """ANTENNAGATEAREA and ANTENNADIFFAREA of one PIN, as (um2, layer)."""
    found = {}
    for line in pin_statements(text, pin):
        match = re.fullmatch(r"(ANTENNA(?:GATE|DIFF)AREA) (\S+) LAYER (\S+) ;", line)
        if match:
            found[match[1]] = (float(match[2]), match[3])
    return found


def lef_text(built, cell):
    return (cell.folder(built, "lef") / f"{cell.name}.lef").read_text()


# Hand calculations
def test_nand2_gate_area_of_a(built):
    gate_length = template.GATE_LENGTH / 1000
    widths = [width for _, _, _, gate, _, _, width in NAND2.transistors() if gate == "A"]
    expected = sum(widths) * gate_length
    print(f"A: ({' + '.join(f'{w:.2f}' for w in widths)}) um x {gate_length} um = {expected:.4f} um2")
    area, layer = figures(lef_text(built, NAND2), "A")["ANTENNAGATEAREA"]
    assert area == pytest.approx(expected, abs=1e-6)
    assert layer == "Metal2"


def test_nand2_diffusion_area_of_y(built):
    # Devices narrower than a contact's Activ are drawn as a dogbone, with a square pad
    # around each contact and a neck of the device width Gat.d long up to the gate
    table = rules.load()
    pad = table["Cnt.a"] + 2 * table["Cnt.c"]
    neck = table["Gat.d"]

    # Check that two gates at the pitch of the dogbone share exactly one pad
    dogbone_pitch = table["Gat.a"] + 2 * neck + pad
    assert template.build(table).column_pitch / 1000 <= dogbone_pitch

    expected = 0.0
    terms = []
    for row in (NAND2.pmos, NAND2.nmos):
        for node, net in enumerate(row.nets):
            if net != "Y":
                continue
            beside = [row.widths[column] for column in (node - 1, node)
                      if 0 <= column < len(row.widths) and row.widths[column] is not None]
            assert all(width < pad for width in beside)
            expected += pad * pad + neck * sum(beside)
            terms.append(f"{pad:.2f}^2 + {neck} x ({' + '.join(f'{w:.2f}' for w in beside)})")
    print(f"Y: {' + '.join(terms)} = {expected:.4f} um2")
    area, layer = figures(lef_text(built, NAND2), "Y")["ANTENNADIFFAREA"]
    assert area == pytest.approx(expected, abs=1e-6)
    assert layer == "Metal2"


# Antenna diode
def test_antenna_diffusion_area_is_the_drawn_diode(built):
    width, length = ANTENNA.diode
    expected = width * length
    print(f"A: {width:.2f} um x {length:.2f} um = {expected:.4f} um2")
    area, layer = figures(lef_text(built, ANTENNA), "A")["ANTENNADIFFAREA"]
    assert area == pytest.approx(expected, rel=0.01)
    assert area >= 0.16
    assert layer == "Metal2"


def test_antenna_schematic_holds_one_diode(built):
    lines = (built / "spice" / f"{ANTENNA.name}.spice").read_text().splitlines()
    diodes = [line.split() for line in lines if re.search(r"\bdantenna\b", line)]
    print(f"diodes: {diodes}")
    assert len(diodes) == 1
    assert diodes[0][1:4] == ["VSS", "A", "dantenna"]
    width, length = ANTENNA.diode
    assert f"w={width:.2f}u" in diodes[0] and f"l={length:.2f}u" in diodes[0]


def test_antenna_lef_is_an_antenna_cell(built):
    text = lef_text(built, ANTENNA)
    assert re.search(r"^  CLASS CORE ANTENNACELL ;$", text, re.M)
    assert "ANTENNAGATEAREA" not in text


# Statements on every pin
@pytest.mark.parametrize("cell", LOGIC, ids=lambda cell: cell.name)
def test_inputs_with_gates_name_the_oxide(built, cell):
    text = lef_text(built, cell)
    for pin in cell.inputs:
        statements = pin_statements(text, pin)
        gates = [i for i, line in enumerate(statements) if line.startswith("ANTENNAGATEAREA")]
        if gates:
            assert statements[gates[0] - 1] == "ANTENNAMODEL OXIDE1 ;", pin
        else:
            assert "ANTENNADIFFAREA" in figures(text, pin), f"{pin} has no antenna area"


@pytest.mark.parametrize("cell", LOGIC, ids=lambda cell: cell.name)
def test_outputs_give_diffusion_only(built, cell):
    text = lef_text(built, cell)
    for pin in cell.outputs:
        assert set(figures(text, pin)) == {"ANTENNADIFFAREA"}, pin


def test_latch_data_is_diffusion_only(built):
    found = figures(lef_text(built, LATCH), "D")
    print(f"D: {found}")
    assert set(found) == {"ANTENNADIFFAREA"}


def test_power_pins_have_no_antenna_area(built):
    text = lef_text(built, NAND2)
    for pin in cells.RAILS:
        assert not any(line.startswith("ANTENNA") for line in pin_statements(text, pin)), pin


# The kit's own figures
def kit_figures(name):
    text = (KIT / "lef" / "sg13g2_stdcell.lef").read_text()
    macro = re.search(rf"^MACRO {name}\n(.*?)^END {name}$", text, re.M | re.S).group(1)
    found = {}
    for pin, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", macro, re.M | re.S):
        for kind, area in re.findall(r"ANTENNA(GATE|DIFF)AREA (\S+)", body):
            found[pin, kind] = float(area)
    return found


@pytest.mark.skipif(not (KIT / "gds" / "sg13g2_stdcell.gds").is_file(), reason="no kit GDS under PDK_ROOT")
@pytest.mark.parametrize("name", ["sg13g2_nand2_1", "sg13g2_ebufn_2", "sg13g2_dlhq_1"])
def test_kit_cells_give_the_kit_figures(name):
    expected = kit_figures(name)
    print(f"{name}: {expected}")
    areas = antenna.trace(*antenna.read(KIT / "gds" / "sg13g2_stdcell.gds", name))
    for (pin, kind), area in expected.items():
        traced = areas[pin].gate if kind == "GATE" else areas[pin].diffusion
        assert traced == pytest.approx(area, abs=1e-4), f"{pin} {kind}"


# Unreadable layouts
@pytest.mark.parametrize("cell", [NAND2, ANTENNA], ids=lambda cell: cell.name)
def test_missing_gds_is_named(tmp_path, cell):
    path = tmp_path / f"{cell.name}.gds"
    with pytest.raises(ValueError, match=re.escape(str(path))):
        views.lef(cell, path)


@pytest.mark.parametrize("cell", [NAND2, ANTENNA], ids=lambda cell: cell.name)
def test_garbled_gds_is_named(cell):
    path = CASES / "layout_garbled.txt"
    with pytest.raises(ValueError, match=re.escape(str(path))):
        views.lef(cell, path)


@pytest.mark.parametrize("cell", [NAND2, ANTENNA], ids=lambda cell: cell.name)
def test_truncated_gds_is_named(built, tmp_path, cell):
    whole = (built / "gds" / f"{cell.name}.gds").read_bytes()
    path = tmp_path / f"{cell.name}.gds"
    path.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(ValueError, match=re.escape(str(path))):
        views.lef(cell, path)
