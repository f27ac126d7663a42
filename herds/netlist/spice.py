import math
from dataclasses import dataclass, field

WRITER = "herds.netlist.spice"

_PREFIXES = ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, ""), (1e3, "k"))


@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple
    model: str
    params: tuple = ()


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    instances: list = field(default_factory=list)


def format_number(value):
    if isinstance(value, bool):
        raise TypeError(f"not a netlist number: {value!r}")
    if isinstance(value, int):
        return str(value)
    if not math.isfinite(value):
        raise ValueError(f"not a netlist number: {value!r}")
    if value == 0:
        return "0"
    magnitude = abs(value)
    if magnitude < _PREFIXES[0][0] * (1 - 1e-12):
        raise ValueError(f"number outside the writer's range: {value!r}")
    scale, suffix = _PREFIXES[0]
    for candidate, name in _PREFIXES:
        if magnitude >= candidate * (1 - 1e-12):
            scale, suffix = candidate, name
    mantissa = f"{value / scale:.6g}"
    if "e" in mantissa:
        raise ValueError(f"number outside the writer's range: {value!r}")
    return mantissa + suffix


def instance_line(instance):
    words = [instance.name, *instance.nets, instance.model]
    words += [f"{key}={format_number(value)}" for key, value in instance.params]
    return " ".join(words)


def write(cells, source):
    names = [cell.name for cell in cells]
    if len(set(names)) != len(names):
        raise ValueError(f"subcircuit names repeat: {names}")
    lines = [f"* written by {WRITER} from {source}; rebuild instead of editing"]
    for cell in sorted(cells, key=lambda cell: cell.name):
        instance_names = [instance.name.lower() for instance in cell.instances]
        if len(set(instance_names)) != len(instance_names):
            raise ValueError(f"{cell.name}: instance names repeat")
        lines.append("")
        lines.append(f".subckt {cell.name} {' '.join(cell.ports)}")
        for instance in sorted(cell.instances, key=lambda instance: instance.name.lower()):
            lines.append(instance_line(instance))
        lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"
