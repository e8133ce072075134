import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import technology

LIMITS = Path("signoff/raft_guard.limits.toml")
MOS_LIBRARY = "libs.tech/ngspice/models/cornerMOSlv.lib"
PSP_MODEL = "libs.tech/ngspice/osdi/psp103.osdi"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


# CORNERS

def read_corners(path=LIMITS):
    """Corners of the specification, in the order it lists them."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no specification file {path}")
    try:
        with path.open("rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"{path}: {error}") from None
    corners = []
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                            float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise SpiceError(f"{path}: corner {entry.get('name', '?')}: {error}") from None
        if corner.process not in PROCESSES:
            raise SpiceError(f"{path}: corner {corner.name}: unknown process {corner.process}")
        if corner.vdd <= 0:
            raise SpiceError(f"{path}: corner {corner.name}: vdd must be positive")
        corners.append(corner)
    if not corners:
        raise SpiceError(f"{path}: no [[corner]]")
    return corners


def corner_named(name, path=LIMITS):
    for corner in read_corners(path):
        if corner.name == name:
            return corner
    raise SpiceError(f"no corner {name!r} in {path}")


# DECKS

def header(title, corner, kit=technology.KIT):
    """Title, models and temperature of a deck."""
    root = technology.pdk_root(kit)
    return [f"* {title}",
            f".lib {root / MOS_LIBRARY} mos_{corner.process}",
            f".temp {corner.temp:g}"]


def control(lines, kit=technology.KIT):
    """A control block that loads the PSP model and runs on one thread."""
    root = technology.pdk_root(kit)
    return [".control", f"pre_osdi {root / PSP_MODEL}", "set num_threads=1", *lines,
            ".endc", ".end"]


def worker_folder(base):
    """A folder of this process's own under base, for one worker of a pool."""
    folder = Path(base) / f"worker{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(deck_lines, folder, name):
    """Runs one deck in folder and returns its output; any ngspice error fails."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(deck_lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, env=_environment())
    output = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(output)
    if result.returncode != 0:
        raise SpiceError(f"{deck}: ngspice exited with {result.returncode}")
    problems = [line.strip() for line in output.splitlines() if _is_error(line)]
    if problems:
        raise SpiceError(f"{deck}: {problems[0]}")
    return output


def _environment():
    environment = dict(os.environ)
    environment["OMP_NUM_THREADS"] = "1"
    return environment


def _is_error(line):
    text = line.strip().lower()
    return (text.startswith("error") or "simulation interrupted" in text
            or "unable to find definition" in text or "timestep too small" in text
            or "no simulations run" in text)


def printed(output, names):
    """Values of `print` lines, one for each name, which must each appear once."""
    values = {}
    for name in names:
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", re.MULTILINE)
        found = pattern.findall(output)
        if len(found) != 1:
            raise SpiceError(f"expected one printed value of {name}, found {len(found)}")
        values[name] = float(found[0])
    return values
