"""A bitcell netlist with its storage loop opened, for the dynamic noise margin.

Each inverter's gates move from the storage node they read to a new port (GQ for the inverter that
reads Q, GQB for the one that reads QB), so that a bench can put a noise source between the node
and the gates. The inverter devices are found by connectivity alone: a gate on Q or QB and a drain
or source on a rail. Anything else, a pass gate or a parasitic, is copied unchanged. With wire resistance a
net's other pieces are named NET__*, and a piece counts as its net; a gate moved off a piece leaves that
piece on its resistors and capacitors.
"""

from dataclasses import dataclass

STORAGE = ("Q", "QB")
RAILS = ("VDD", "VSS")
GATE_PORTS = {"Q": "GQ", "QB": "GQB"}


class NetlistError(ValueError):
    """A netlist that cannot be opened as asked."""


@dataclass(frozen=True)
class Device:
    line: int
    name: str
    kind: str
    drain: str
    gate: str
    source: str


def logical_lines(text):
    """The netlist's lines with continuation lines joined to the line they continue."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("the netlist starts with a continuation line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def subcircuit(lines, cell):
    """The index of the .subckt line of cell and of its .ends line."""
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] and [word.lower() for word in line.split()[:2]] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise NetlistError(f"{len(starts)} definitions of subcircuit {cell}, expected one")
    start = starts[0]
    for index in range(start + 1, len(lines)):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt":
            raise NetlistError(f"subcircuit {cell} holds another .subckt before its .ends")
        if words and words[0].lower() == ".ends":
            return start, index
    raise NetlistError(f"subcircuit {cell} has no .ends")


def mos(line_number, line, models):
    """The device on a line, if it is a transistor of one of the models (kind by model name)."""
    words = line.split()
    if len(words) < 6 or words[0][0].upper() not in "XM":
        return None
    kind = models.get(words[5].lower())
    if kind is None:
        return None
    return Device(line_number, words[0], kind, words[1], words[2], words[3])


def net(node):
    """The net that a node of an extracted netlist is a piece of."""
    return node.split("__")[0].upper()


def inverter_devices(lines, start, end, models):
    found = []
    for index in range(start + 1, end):
        device = mos(index, lines[index], models)
        if device is None:
            continue
        terminals = {net(device.drain), net(device.source)}
        if net(device.gate) in STORAGE and terminals & set(RAILS):
            found.append(device)
    names = ", ".join(device.name for device in found) or "none"
    if len(found) != 4:
        raise NetlistError(f"{len(found)} inverter devices (gate on Q or QB, drain or source on a rail), "
                           f"expected 4: {names}")
    for node in STORAGE:
        kinds = sorted(device.kind for device in found if net(device.gate) == node)
        if kinds != ["n", "p"]:
            raise NetlistError(f"the inverter that reads {node} has devices of kinds {kinds}, "
                               f"expected one n and one p: {names}")
    return found


def open_storage_loop(text, nfet, pfet, cell="lw_bitcell", name="lw_bitcell_open"):
    """The subcircuit cell from text, renamed and with the gates of its four inverter devices moved to
    the new ports GQ and GQB, which follow its own ports."""
    lines = logical_lines(text)
    start, end = subcircuit(lines, cell)
    header = lines[start].split()
    ports = [port.upper() for port in header[2:]]
    for port in STORAGE + RAILS:
        if port not in ports:
            raise NetlistError(f"subcircuit {cell} has no port {port}: {' '.join(header[2:])}")
    body = " ".join(lines[start + 1:end]).upper().split()
    for port in GATE_PORTS.values():
        if port in body or port in ports:
            raise NetlistError(f"subcircuit {cell} already has a net {port}")

    models = {nfet.lower(): "n", pfet.lower(): "p"}
    opened = list(lines[start:end + 1])
    for device in inverter_devices(lines, start, end, models):
        words = lines[device.line].split()
        words[2] = GATE_PORTS[net(device.gate)]
        opened[device.line - start] = " ".join(words)
    opened[0] = " ".join([".subckt", name, *header[2:], *GATE_PORTS.values()])
    opened[-1] = f".ends {name}"
    return "\n".join(opened) + "\n"
