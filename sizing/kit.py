"""Runs ngspice decks on the SG13G2 models for the sizing scripts."""
import os
import re
import subprocess
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
OSDI = PDK / "libs.tech" / "ngspice" / "osdi"
ROOT = Path(__file__).resolve().parent.parent

# process, temperature, analog and digital supply, resistor and capacitor corner
CORNERS = {
    "tt": ("tt", 27, 3.3, 1.2, "typ", "typ"),
    "ss_cold": ("ss", -40, 3.0, 1.08, "wcs", "wcs"),
    "ff_hot": ("ff", 125, 3.6, 1.32, "bcs", "bcs"),
    "ss_hot": ("ss", 125, 3.0, 1.08, "bcs", "bcs"),
    "ff_cold": ("ff", -40, 3.6, 1.32, "bcs", "bcs"),
    "sf_cold": ("sf", -40, 3.6, 1.08, "typ", "typ"),
    "fs_cold": ("fs", -40, 3.6, 1.08, "typ", "typ"),
}


def header(corner, seed=None):
    process, temp, vdd, vddd, res, cap = CORNERS[corner]
    tail = "" if seed is None else "_mismatch"
    lines = [
        f".lib {MODELS}/cornerMOShv.lib mos_{process}{tail}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}{tail}",
        f".lib {MODELS}/cornerRES.lib res_{res}{tail}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}{tail}",
        f".temp {temp}",
        f".param vdd={vdd} vddd={vddd}",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def run(name, body, corner="tt", cells=(), timeout=3600, seed=None):
    """Write TITLE + header + cells + body into build/sizing/NAME/CORNER and run it.

    A seed selects the kit's mismatch models with that seed.
    Returns the folder and the 'name = value' figures that the deck printed."""
    folder = ROOT / "build" / "sizing" / name / (corner if seed is None else f"{corner}_seed{seed}")
    folder.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
    init.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    includes = "".join(f".include {ROOT / 'cells' / cell}.sp\n" for cell in cells)
    deck = folder / "run.sp"
    body = body.replace("$ROOT", str(ROOT))
    deck.write_text(f"* {name} at {corner}\n" + header(corner, seed) + includes + body)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"^Error|fatal", log, re.M):
        raise RuntimeError(f"ngspice failed on {deck}; see {folder / 'run.log'}")
    figures = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return folder, figures
