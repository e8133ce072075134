import argparse
import sys
from dataclasses import dataclass

from . import netlist
from .netlist import SchematicError

# A contacted column between two gates at the wired pitch is 2 x 0.405 - 0.13 um long. Note
# that Magic splits a diffusion region equally among the devices on it, so that column reads
# 0.34 um on each of its two terminals, and a shared strip passes until it is twice the limit.
LIMIT = 0.68   # um of diffusion per um of width
TOP = 8


@dataclass(frozen=True)
class Terminal:
    device: str
    side: str      # "drain" or "source"
    net: str
    area: float    # um2
    width: float   # um, all fingers together

    @property
    def length(self):
        """Diffusion area per width, um, rounded so that a column exactly at a limit passes."""
        return round(self.area / self.width, 6)


@dataclass(frozen=True)
class Extracted:
    cell: str
    nets: frozenset
    terminals: tuple
    capacitors: tuple   # (net, net, fF)


def read(path):
    cell, ports, statements = netlist.subckt_statements(path, kind="extracted netlist")
    nets, terminals, capacitors = set(ports), [], []
    for line in statements:
        words = line.split()
        where = f"{path}: {words[0]}"
        letter = words[0][0].lower()

        # devices
        if letter == "x":
            device = netlist.read_device(words, where)
            if device.width <= 0:
                raise SchematicError(f"{where}: width must be above zero")
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            for key, side, net in (("ad", "drain", device.drain), ("as", "source", device.source)):
                if key not in params:
                    raise SchematicError(f"{where}: missing {key}")
                area = round(netlist.read_value(params[key], where) * 1e12, 6)
                terminals.append(Terminal(device.name, side, net, area, device.width))
            nets.update((device.drain, device.gate, device.source, device.body))

        # wiring
        elif letter == "c" and len(words) == 4:
            capacitors.append((words[1], words[2], netlist.read_value(words[3], where) * 1e15))
            nets.update(words[1:3])

        # Magic ties a floating substrate node to ground with resistors. A wire resistor would
        # split a net into pieces whose loads are not added up here, so it is refused.
        elif letter == "r" and len(words) == 4 and "0" in words[1:3]:
            netlist.read_value(words[3], where)
        else:
            raise SchematicError(f"{path}: unexpected line in {cell}: {line!r}")
    return Extracted(cell, frozenset(nets), tuple(terminals), tuple(capacitors))


def widest(extracted, count=TOP):
    """The terminals with the most diffusion per width, most first."""
    ranked = sorted(extracted.terminals, key=lambda t: (-t.length, t.device, t.side))
    return ranked[:count]


def shared_length(extracted, terminal):
    """Diffusion per width of a terminal, over its partner's width too where Magic split one
    region equally between two devices of unequal width.

    A partner is a terminal of another device on the same net with exactly the same area. Of
    several, the narrowest counts, which gives the largest figure."""
    partners = [other for other in extracted.terminals
                if other.device != terminal.device and other.net == terminal.net
                and other.area == terminal.area]
    if not partners:
        return terminal.length
    narrowest = min(other.width for other in partners)
    return round(2 * terminal.area / (terminal.width + narrowest), 6)


def over_limit(extracted, limit=LIMIT):
    return [t for t in widest(extracted, None) if t.length > limit]


def find_net(extracted, name):
    matches = sorted(net for net in extracted.nets if net.lower() == name.lower())
    if not matches:
        raise SchematicError(f"{extracted.cell}: no net {name}")
    if len(matches) > 1:
        raise SchematicError(f"{extracted.cell}: net {name} could be {' or '.join(matches)}")
    return matches[0]


def wire_load(extracted, name):
    """Every capacitor on the net summed, to supplies too, fF."""
    net = find_net(extracted, name)
    return net, sum(value for first, second, value in extracted.capacitors if net in (first, second))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m raft_guard.extracted",
        description="Diffusion per width and wire load from a netlist that Magic extracted.")
    parser.add_argument("netlist")
    parser.add_argument("--limit", type=float, default=LIMIT,
                        help=f"largest diffusion area per width, um (default {LIMIT})")
    parser.add_argument("--top", type=int, default=TOP,
                        help=f"terminals listed, most diffusion per width first (default {TOP})")
    parser.add_argument("--nets", nargs="+", default=[],
                        help="nets whose wire load is printed; names match in any case, because "
                             "Magic writes internal nets in lower case (ND finds nd)")
    args = parser.parse_args(argv)
    extracted = read(args.netlist)
    loads = [wire_load(extracted, name) for name in args.nets]

    # report
    print(f"{extracted.cell}: {len(extracted.terminals)} terminals, limit {args.limit} um")
    for terminal in widest(extracted, args.top):
        print(f"  {terminal.device:>6} {terminal.side:<6} {terminal.net:<10} "
              f"{terminal.area:.4f} um2 / {terminal.width:.2f} um = {terminal.length:.3f} um")
    for name, (net, load) in zip(args.nets, loads):
        print(f"  {name:<10} {net:<10} {load:7.2f} fF")

    failed = over_limit(extracted, args.limit)
    for terminal in failed:
        print(f"error: {extracted.cell} {terminal.device} {terminal.side} {terminal.net}: "
              f"{terminal.area:.4f} um2 over {args.limit * terminal.width:.4f} um2 "
              f"({args.limit} um x {terminal.width} um)", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SchematicError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
