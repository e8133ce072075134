import re
from dataclasses import dataclass
from pathlib import Path

from .technology import NMOS, PMOS

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class SchematicError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str        # "n" or "p"
    drain: str
    gate: str
    source: str
    body: str
    width: float     # um, all fingers together
    length: float    # um
    fingers: int = 1


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    devices: tuple

    def nets(self):
        names = set(self.ports)
        for device in self.devices:
            names.update((device.drain, device.gate, device.source, device.body))
        return names


def read_value(text, where):
    """A SPICE number in SI units, its scale suffix applied."""
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise SchematicError(f"{where}: cannot read value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def _value_um(text, where):
    return round(read_value(text, where) * 1e6, 6)


def _lines(text):
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise SchematicError("continuation line before any statement")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def subckt_statements(path, name=None, kind="schematic"):
    """The name, ports and statements of one subcircuit, between its .subckt and .ends."""
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"{kind} {path} not found")
    lines = _lines(path.read_text())
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) >= 2 and (name is None or words[1] == name):
            start = index
            break
    if start is None:
        raise SchematicError(f"{path}: no .subckt {name or ''}".rstrip())
    header = lines[start].split()
    cell, ports = header[1], tuple(header[2:])
    if not ports:
        raise SchematicError(f"{path}: .subckt {cell} has no ports")

    for end in range(start + 1, len(lines)):
        if lines[end].split()[0].lower() == ".ends":
            return cell, ports, lines[start + 1:end]
    raise SchematicError(f"{path}: .subckt {cell} has no .ends")


def read_subckt(path, name=None):
    cell, ports, statements = subckt_statements(path, name)
    devices = []
    for line in statements:
        words = line.split()
        if words[0][0].lower() not in "xm":
            raise SchematicError(f"{path}: unexpected line in {cell}: {line!r}")
        devices.append(read_device(words, f"{path}: {words[0]}"))
    return Subckt(cell, ports, tuple(devices))


def read_device(words, where):
    positional = [w for w in words[1:] if "=" not in w]
    params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
    if len(positional) != 5:
        raise SchematicError(f"{where}: expected four nodes and a model")
    drain, gate, source, body, model = positional
    kinds = {NMOS: "n", PMOS: "p"}
    if model not in kinds:
        raise SchematicError(f"{where}: unknown model {model}")
    for key in ("w", "l"):
        if key not in params:
            raise SchematicError(f"{where}: missing {key}")
    if params.get("m", "1") != "1":
        raise SchematicError(f"{where}: m is not drawn, use ng for fingers")
    try:
        fingers = int(params.get("ng", "1"))
    except ValueError:
        raise SchematicError(f"{where}: cannot read ng={params['ng']}") from None
    if fingers < 1:
        raise SchematicError(f"{where}: ng must be 1 or more")
    return Device(words[0], kinds[model], drain, gate, source, body,
                  _value_um(params["w"], where), _value_um(params["l"], where), fingers)
