import re
from dataclasses import dataclass, field
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"


class NetlistError(ValueError):
    """A SPICE file that cannot be read into subcircuits and instances."""


@dataclass
class Element:
    name: str  # lower case, as ngspice names it
    nodes: list
    model: str = ""  # subcircuit or kit device of an X line
    parameters: str = ""  # the X line's name=value tokens, as written

    @property
    def is_kit(self):
        return self.model.startswith(KIT_PREFIX)

    @property
    def is_mosfet(self):
        return self.is_kit and ("fet_" in self.model) and len(self.nodes) == 4


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)


@dataclass
class Device:
    """One noisy or biased element of the flattened circuit."""

    path: str  # ngspice's dotted instance path, e.g. xdut.xcore.xmsw1
    element: Element
    nets: list  # top-level net of each node, or a dotted inner name
    blocks: list  # subcircuits above it, outermost first
    top_instance: str  # the top-level instance above it, or its own name

    @property
    def block(self):
        return self.blocks[-1] if self.blocks else ""

    @property
    def unit(self):
        """Subcircuit one level below the top-level instance, e.g. gilbert_core under wignull."""
        return self.blocks[1] if len(self.blocks) > 1 else self.block


def logical_lines(text):
    """SPICE lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s\$|^\$|;", line, maxsplit=1)[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with no line before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        elif line:
            lines.append(line)
    return lines


def parse(text):
    """Subcircuits and top-level elements of SPICE text.

    Returns (subcircuits by lower-case name, top-level elements). Control blocks
    and dot commands other than .subckt and .ends are skipped.
    """
    subcircuits = {}
    top = []
    current = None
    in_control = False
    for line in logical_lines(text):
        tokens = line.split()
        word = tokens[0].lower()
        if in_control:
            in_control = word != ".endc"
            continue
        if word == ".control":
            in_control = True
        elif word == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {tokens[1]!r} inside {current.name!r}")
            ports = [token.lower() for token in tokens[2:] if "=" not in token]
            current = Subcircuit(tokens[1].lower(), ports)
        elif word == ".ends":
            if current is None:
                raise NetlistError(".ends with no .subckt")
            subcircuits[current.name] = current
            current = None
        elif word.startswith("."):
            continue
        else:
            element = _element(tokens)
            if element is not None:
                (current.elements if current else top).append(element)
    if current is not None:
        raise NetlistError(f".subckt {current.name!r} has no .ends")
    return subcircuits, top


def read(paths, top_text=""):
    """parse() over several files and some top-level text, later definitions replacing earlier ones."""
    subcircuits, top = {}, []
    for path in paths:
        more, elements = parse(Path(path).read_text())
        subcircuits.update(more)
        top += elements
    more, elements = parse(top_text)
    subcircuits.update(more)
    return subcircuits, top + elements


def flatten(subcircuits, top):
    """Every leaf element and kit device under the top level, by ngspice's instance path."""
    devices = []

    def walk(elements, prefix, netmap, blocks, top_instance):
        for element in elements:
            path = f"{prefix}{element.name}"
            nets = [netmap.get(node, f"{prefix}{node}") if node != "0" else "0" for node in element.nodes]
            owner = top_instance or element.name
            if element.model and not element.is_kit:
                child = subcircuits.get(element.model)
                if child is None:
                    raise NetlistError(f"{path}: no subcircuit {element.model!r}")
                if len(child.ports) != len(nets):
                    raise NetlistError(f"{path}: {len(nets)} nodes for the {len(child.ports)} ports of {child.name}")
                walk(child.elements, path + ".", dict(zip(child.ports, nets)), blocks + [child.name], owner)
            else:
                devices.append(Device(path, element, nets, blocks, owner))

    walk(top, "", {}, [], "")
    return devices


def _element(tokens):
    name = tokens[0].lower()
    kind = name[0]
    if kind == "x":
        plain = [token.lower() for token in tokens[1:] if "=" not in token]
        if len(plain) < 2:
            raise NetlistError(f"instance {name!r} has no nodes")
        return Element(name, plain[:-1], plain[-1], " ".join(token for token in tokens[1:] if "=" in token))
    if kind in "rcvil":
        if len(tokens) < 3:
            raise NetlistError(f"element {name!r} has fewer than two nodes")
        return Element(name, [tokens[1].lower(), tokens[2].lower()])
    if kind == "m":
        return Element(name, [token.lower() for token in tokens[1:5]], tokens[5].lower())
    return None
