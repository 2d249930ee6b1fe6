"""Transistors from Magic's SG13G2 device generators"""

import os
import subprocess
from pathlib import Path

SEED = 1
KIT = "ihp-sg13g2"

# Every parameter of the generator is given, because its defaults draw Via1, Metal2 and
# gate contacts. Diffusion contacts and their Metal1 are the only wiring asked for.
PARAMETERS = (
    ("l", 0.13), ("m", 1), ("diffcov", 100), ("polycov", 100),
    ("guard", 0), ("glc", 0), ("grc", 0), ("gtc", 0), ("gbc", 0), ("tbcov", 100), ("rlcov", 100),
    ("topc", 0), ("botc", 0), ("poverlap", 0), ("doverlap", 1), ("lmin", 0.13), ("wmin", 0.15),
    ("full_metal", 0), ("conn_gates", 0), ("gate_ring", 0), ("doports", 0),
    ("viasrc", 0), ("viadrn", 0), ("viagate", 0), ("ccols", 1),
    ("viagb", 0), ("viagr", 0), ("viagl", 0), ("viagt", 0),
)

# The diode generator always draws a P+ ring around the diode, and by default contacts it on every
# side and adds Via1 and ports. The ring is left bare and dropped by the layout, because fa_tap_1
# ties the substrate.
DIODES = ("dantenna",)
DIODE_MINIMUM = 0.48
DIODE_PARAMETERS = (
    ("nx", 1), ("ny", 1), ("dummy", 0), ("lmin", DIODE_MINIMUM), ("wmin", DIODE_MINIMUM),
    ("elc", 0), ("erc", 0), ("etc", 0), ("ebc", 0), ("doverlap", 0), ("guard", 0),
    ("full_metal", 0), ("vias", 0), ("doports", 0),
    ("viagb", 0), ("viagt", 0), ("viagl", 0), ("viagr", 0),
)


class DeviceError(Exception):
    pass


def magicrc(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeviceError("PDK_ROOT is not set")
    if kit != KIT:
        raise DeviceError(f"kit {kit}: the generators serve {KIT} only")
    path = Path(root) / kit / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not path.is_file():
        raise DeviceError(f"kit {kit}: no Magic start-up file at {path}")
    return path


def key(model, width, size=1):
    """Cell name of a device; size is a transistor's finger count or a diode's length in um."""
    if model in DIODES:
        return f"{model}_w{round(width * 1000)}_l{round(size * 1000)}"
    return f"{model}_w{round(width * 1000)}_nf{size}"


def parameters(model, width, size):
    if model not in DIODES:
        return (("w", width), ("nf", size)) + PARAMETERS

    # Refuse a small diode here, because the generator would silently draw it at the minimum
    if min(width, size) < DIODE_MINIMUM:
        raise DeviceError(f"{key(model, width, size)}: a diode is at least {DIODE_MINIMUM} um each way")
    area = round(width * size, 6)
    perimeter = round(2 * (width + size), 6)
    return (("w", width), ("l", size), ("area", area), ("peri", perimeter)) + DIODE_PARAMETERS


def script(devices, folder):
    """Tcl for Magic: one cell and one GDS file per (model, width, fingers or length)."""
    lines = [f"random seed {SEED}"]
    for model, width, size in sorted(set(devices)):
        name = key(model, width, size)
        params = " ".join(f"{k} {v}" for k, v in parameters(model, width, size))
        lines += [
            "",
            f"# {name}",
            f"load {name} -silent",
            "box 0 0 0 0",
            f"magic::gencell sg13g2::{model} {name}_0 {params}",
            f"gds write {Path(folder) / (name + '.gds')}",
        ]
    lines += ["", "quit -noprompt", ""]
    return "\n".join(lines)


def generate(devices, folder, kit=KIT):
    """Run Magic in batch and return {(model, width, fingers): GDS path}."""
    rcfile = magicrc(kit)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    devices = sorted(set(devices))

    # Remove old output first: Magic exits 0 even when the script stops on an error
    for device in devices:
        (folder / (key(*device) + ".gds")).unlink(missing_ok=True)
    tcl = folder / "devices.tcl"
    tcl.write_text(script(devices, folder))
    log = folder / "magic.log"
    with open(log, "w") as out:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(tcl)],
            cwd=folder, stdin=subprocess.DEVNULL, stdout=out, stderr=subprocess.STDOUT,
        )
    paths = {}
    for device in devices:
        path = folder / (key(*device) + ".gds")
        if result.returncode != 0 or not path.is_file():
            raise DeviceError(f"Magic did not write {path.name} (exit {result.returncode}, see {log})")
        paths[device] = path
    return paths
