"""Device generator tests"""

import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from fileadder import devices
from fileadder.cells import DIODE, NMOS, PMOS
from fileadder.devices import DeviceError

GENERATED = [(NMOS, 0.18, 1), (PMOS, 0.43, 1)]
SWITCHED_OFF = ("viasrc", "viadrn", "viagate", "topc", "botc", "guard")
ACTIV, GATPOLY, CONT, METAL2, VIA1 = (1, 0), (5, 0), (6, 0), (10, 0), (19, 0)


def gencell_calls(text):
    """Parameters of every gencell call, as {name: value} in script order."""
    calls = []
    for line in text.splitlines():
        if line.startswith("magic::gencell"):
            words = line.split()[3:]
            calls.append(dict(zip(words[0::2], words[1::2])))
    return calls


def generator_defaults(model, source="fet"):
    """Parameter names of the kit's own defaults procedure for a device."""
    path = Path(os.environ.get("PDK_ROOT", "")) / devices.KIT / "libs.tech" / "magic" / f"{devices.KIT}-{source}.tcl"
    assert path.is_file(), f"no generator source at {path}"
    text = path.read_text()
    found = re.search(rf"proc sg13g2::{model}_defaults \{{\}} \{{\s*return \{{(.*?)\}}\s*\n\}}", text, re.S)
    assert found, f"no defaults for {model} in {path}"
    # Collapse nested lists such as "compatible {...}" into one word to keep the pairs aligned
    words = re.sub(r"\{[^{}]*\}", "list", found.group(1).replace("\\\n", " ")).split()
    return set(words[0::2]) - {"class", "compatible"}


def region(layout, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("devices")
    print(f"generating {len(GENERATED)} devices in {folder}")
    paths = devices.generate(GENERATED, folder)
    layouts = {}
    for device, path in paths.items():
        layouts[device] = db.Layout()
        layouts[device].read(str(path))
    return layouts


# Magic script
def test_script_starts_with_random_seed(tmp_path):
    text = devices.script([(PMOS, 0.15, 1)], tmp_path)
    assert text.startswith("random seed ")


def test_script_passes_every_parameter(tmp_path):
    expected = {"w", "nf"} | {name for name, _ in devices.PARAMETERS}
    calls = gencell_calls(devices.script([(PMOS, 0.15, 1)], tmp_path))
    assert calls
    for call in calls:
        assert set(call) == expected


def test_script_covers_generator_defaults(tmp_path):
    calls = gencell_calls(devices.script([(PMOS, 0.15, 1)], tmp_path))
    missing = generator_defaults(PMOS) - set(calls[0])
    assert not missing, f"left to the generator's defaults: {sorted(missing)}"


@pytest.mark.parametrize("name", SWITCHED_OFF)
def test_script_switches_off(tmp_path, name):
    for call in gencell_calls(devices.script([(PMOS, 0.15, 1)], tmp_path)):
        assert call[name] == "0"


def test_diode_script_covers_generator_defaults(tmp_path):
    calls = gencell_calls(devices.script([(DIODE, 0.48, 0.48)], tmp_path))
    print(f"dantenna call: {calls[0]}")
    missing = generator_defaults(DIODE, "dio") - set(calls[0])
    assert not missing, f"left to the generator's defaults: {sorted(missing)}"
    assert (calls[0]["w"], calls[0]["l"], calls[0]["area"]) == ("0.48", "0.48", "0.2304")


@pytest.mark.parametrize("name", ["elc", "erc", "etc", "ebc", "vias", "doports"])
def test_diode_script_switches_off(tmp_path, name):
    for call in gencell_calls(devices.script([(DIODE, 0.48, 0.48)], tmp_path)):
        assert call[name] == "0"


@pytest.mark.parametrize("size", [(0.47, 0.48), (0.48, 0.47)])
def test_small_diode_is_refused(tmp_path, size):
    with pytest.raises(DeviceError, match="0.48"):
        devices.script([(DIODE, *size)], tmp_path)


# Generated devices
@pytest.mark.parametrize("device", GENERATED, ids=lambda d: devices.key(*d))
def test_device_has_no_via1_or_metal2(generated, device):
    layout = generated[device]
    assert region(layout, VIA1).is_empty()
    assert region(layout, METAL2).is_empty()


@pytest.mark.parametrize("device", GENERATED, ids=lambda d: devices.key(*d))
def test_device_has_no_poly_contact(generated, device):
    layout = generated[device]
    assert region(layout, CONT).overlapping(region(layout, GATPOLY)).is_empty()


@pytest.mark.parametrize("device", GENERATED, ids=lambda d: devices.key(*d))
def test_device_contacts_source_and_drain(generated, device):
    layout = generated[device]
    assert region(layout, CONT).inside(region(layout, ACTIV)).count() >= 2


# Errors
def test_unknown_kit_is_named(tmp_path):
    with pytest.raises(DeviceError, match="nokit"):
        devices.generate(GENERATED, tmp_path, kit="nokit")


def test_missing_pdk_root_is_reported(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(DeviceError, match="PDK_ROOT"):
        devices.generate(GENERATED, tmp_path)


def test_failed_run_ignores_old_gds(generated, tmp_path):
    device = ("sg13_lv_nomos", 0.2, 1)
    old = tmp_path / f"{devices.key(*device)}.gds"
    generated[GENERATED[0]].write(str(old))
    with pytest.raises(DeviceError):
        devices.generate([device], tmp_path)
