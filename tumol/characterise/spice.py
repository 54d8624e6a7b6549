# ==========================================================================
# spice.py    Corners, deck headers and ngspice runs
# ==========================================================================

import os
import pathlib
import subprocess
import tomllib
from dataclasses import dataclass

KIT = "ihp-sg13g2"
LIMITS = "signoff/tumol.limits.toml"
OSDI = ("psp103.osdi", "psp103_nqs.osdi")

# Guard against a hung ngspice; a table takes a few seconds
TIMEOUT_S = 300


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(root):
    """Corners of the specification, in its order."""
    path = pathlib.Path(root) / LIMITS
    if not path.exists():
        raise SpiceError(f"{path}: no specification limits")
    table = tomllib.loads(path.read_text())
    found = []
    for entry in table.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except KeyError as missing:
            raise SpiceError(f"{path}: corner {entry.get('name', '?')} has no {missing}") from None
    if not found:
        raise SpiceError(f"{path}: no corner")
    return found


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SpiceError("PDK_ROOT is not set")
    root = pathlib.Path(pdk_root) / KIT / "libs.tech" / "ngspice"
    if not root.is_dir():
        raise SpiceError(f"{root}: the kit's ngspice models are missing")
    return root


def header(corner, netlist):
    """Title, models, temperature and the cell's extracted netlist."""
    models = kit_root() / "models" / "cornerMOSlv.lib"
    return [
        f".lib \"{models}\" mos_{corner.process}",
        f".include \"{pathlib.Path(netlist).resolve()}\"",
        f".temp {corner.temp:g}",
    ]


def spiceinit():
    osdi = kit_root() / "osdi"
    lines = [f"osdi '{osdi / name}'" for name in OSDI]
    lines.append("set num_threads=1")
    return "\n".join(lines) + "\n"


def run(folder, deck, timeout=None):
    """Run one deck in its own folder; every ngspice error fails the run."""
    timeout = timeout or TIMEOUT_S
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
    try:
        with open(folder / "ngspice.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, env=environment, timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{folder}: ngspice ran past {timeout} s") from None
    text = (folder / "ngspice.log").read_text(errors="replace")
    problems = [line for line in text.splitlines()
                if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()
                or "timestep too small" in line.lower()]
    if result.returncode != 0 or problems:
        detail = problems[0] if problems else f"exit code {result.returncode}"
        raise SpiceError(f"{folder}: ngspice failed: {detail}")
    return folder
