"""Core configuration tests"""

import tomllib

import pytest

from fileadder import ROOT
from fileadder import cells, liberty, specify

CENTRAL = ROOT / "signoff" / "central.toml"
CORE = ROOT / "signoff" / "core.toml"
SHARED = "signoff/cells.toml"


def read(path):
    with path.open("rb") as stream:
        return tomllib.load(stream)


def listed(path):
    return read(path)["library"]["cells"]


def committed(config):
    """Committed files that a configuration's [[rebuilt]] entries compare."""
    return {path for entry in read(config).get("rebuilt", []) for path in ROOT.glob(entry["committed"])}


def test_core_lists_every_central_cell_and_the_core_cells():
    central, core = listed(CENTRAL), listed(CORE)
    print(f"central {len(central)} cells, core {len(core)} cells")
    assert set(central) <= set(core)
    assert {name for name in core if name not in central} == {cell.name for cell in cells.CELLS.values()
                                                                if cell.part == "core"}
    assert not [cell.name for cell in cells.CELLS.values() if not cell.part and cell.name not in central]


def test_both_configurations_read_the_shared_cell_entries():
    for config in (CENTRAL, CORE):
        included = read(config)["include"]
        print(f"{config.name} includes {included}")
        assert SHARED in included
    assert not [entry for entry in read(CORE).get("cell", []) if entry["name"] in listed(CENTRAL)]


def test_central_run_compares_no_core_view():
    # The core library is built while the central run goes on, so a shared view would race it
    core_names = [cell.name for cell in cells.CELLS.values() if cell.part == "core"]
    central = committed(CENTRAL)
    print(f"the central run compares {len(central)} committed files")
    assert not [path for path in central if "core" in path.relative_to(ROOT).parts or
                any(name in path.name for name in core_names)]
    assert not [path for path in central if path.name.startswith("fileadder_core_")]


def test_core_run_compares_every_core_view():
    found = {path.relative_to(ROOT).as_posix() for path in committed(CORE)}
    for cell in cells.CELLS.values():
        if cell.part != "core":
            continue
        views = [f"spice/core/{cell.name}.spice", f"lef/core/{cell.name}.lef", f"verilog/core/{cell.name}.v"]
        print(f"{cell.name}: {', '.join(views)}")
        assert set(views) <= found
    assert {"lib/fileadder_core_typ_1p20V_25C.lib", "lib/fileadder_core_slow_1p08V_125C.lib"} <= found


def check_recipe():
    """The recipe lines of the Makefile's check target."""
    lines = (ROOT / "Makefile").read_text().splitlines()
    start = lines.index("check: setup") + 1
    recipe = []
    for line in lines[start:]:
        if not line.startswith("\t"):
            break
        recipe.append(line.strip())
    return "\n".join(recipe)


def test_check_runs_the_core_configuration_after_the_central_one():
    recipe = check_recipe()
    central = recipe.index("$(SIGNOFF) run $(CONFIG)")
    core_lib = recipe.index("core-lib")
    core = recipe.index("$(SIGNOFF) run $(CORE)")
    print(f"core library started at character {core_lib}, central run at {central}, core run at {core}")
    assert core_lib < central < core
    assert "the central run did not pass" in recipe[central:core]


# Verilog delays from the library that holds each cell
def test_specify_reads_each_cell_from_its_own_library(tmp_path):
    paths = [ROOT / "lib" / "fileadder_core_typ_1p20V_25C.lib", ROOT / "lib" / "fileadder_typ_1p20V_25C.lib"]
    for name in ("fa_buf_1", "fa_dml_inv_bu_1"):
        cells.get(name).folder(tmp_path, "verilog").mkdir(parents=True, exist_ok=True)
    specify.write(["fa_buf_1", "fa_dml_inv_bu_1"], tmp_path, paths)
    for name, source in (("fa_buf_1", paths[0]), ("fa_dml_inv_bu_1", paths[1])):
        text = (cells.get(name).folder(tmp_path, "verilog") / f"{name}.v").read_text()
        print(text.splitlines()[0])
        assert f"build/lib/{source.name}" in text.splitlines()[0]
        assert "specify" in text


def test_specify_refuses_a_cell_in_no_library(tmp_path):
    with pytest.raises(liberty.LibertyError, match="fa_buf_1 is in none of fileadder_typ_1p20V_25C.lib"):
        specify.write(["fa_buf_1"], tmp_path, [ROOT / "lib" / "fileadder_typ_1p20V_25C.lib"])


def test_specify_needs_a_typical_liberty_file():
    with pytest.raises(liberty.LibertyError, match="no Liberty file at typ_1p20V_25C"):
        specify.typical_libraries({"corner": [{"name": "slow_1p08V_125C", "lib": ["x.lib"]}]}, ROOT / "build")
