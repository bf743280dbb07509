# ==============================================================================
# netlist.py                       subcircuits and devices of a SPICE netlist
# ==============================================================================
"""Read the subcircuits of a SPICE netlist: ports and instance lines, comments dropped."""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(ValueError):
    """A netlist that lacks what is asked of it."""


@dataclass
class Instance:
    name: str
    nodes: list[str]
    model: str
    params: str


@dataclass
class Subckt:
    name: str
    ports: list[str]
    instances: list[Instance] = field(default_factory=list)

    def mosfets(self) -> list[Instance]:
        """Kit MOSFETs: X instances of sky130_fd_pr__nfet_* or __pfet_* with four nodes."""
        return [i for i in self.instances if len(i.nodes) == 4 and
                ("__nfet_" in i.model or "__pfet_" in i.model)]

    def instance(self, name: str) -> Instance:
        for i in self.instances:
            if i.name.lower() == name.lower():
                return i
        raise NetlistError(f"subckt {self.name}: no instance {name}")

    def nodes(self) -> set[str]:
        return {n for i in self.instances for n in i.nodes}


def _logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subckts(path) -> dict[str, Subckt]:
    """Every .subckt of a file, by lower-case name."""
    text = Path(path).read_text()
    out: dict[str, Subckt] = {}
    current: Subckt | None = None
    for line in _logical_lines(text):
        tok = line.split()
        head = tok[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}: .subckt {tok[1]} inside {current.name}")
            ports = [t for t in tok[2:] if "=" not in t]
            current = Subckt(tok[1].lower(), [p.lower() for p in ports])
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{path}: .ends without .subckt")
            out[current.name] = current
            current = None
        elif current is not None and head.startswith("x"):
            plain = [t for t in tok[1:] if "=" not in t]
            if len(plain) < 2:
                raise NetlistError(f"{path}: instance {tok[0]} has no model")
            params = " ".join(t for t in tok[1:] if "=" in t)
            current.instances.append(Instance(tok[0].lower(), [n.lower() for n in plain[:-1]],
                                              plain[-1].lower(), params))
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    return out


def subckt(path, name: str) -> Subckt:
    found = read_subckts(path)
    if name.lower() not in found:
        raise NetlistError(f"{path}: no .subckt {name}")
    return found[name.lower()]


__all__ = ["NetlistError", "Instance", "Subckt", "read_subckts", "subckt"]
