"""Subcircuits and instances of a SPICE netlist, as the benches and checks read them."""

import hashlib
import re
from dataclasses import dataclass, field
from pathlib import Path

from howspark.extract import lines

EQUALS = re.compile(r"\s*=\s*")


class NetlistError(RuntimeError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple
    model: str
    params: dict = field(default_factory=dict)
    line: str = ""

    @property
    def device(self):
        """The name without the X of a subcircuit instance, lower case, as the benches' vectors use it."""
        name = self.name.lower()
        return name[1:] if name.startswith("x") else name


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    instances: tuple

    def of_model(self, model):
        return [instance for instance in self.instances if instance.model.lower() == model.lower()]


def instance(line, source):
    words = EQUALS.sub("=", line).split()
    names = [word for word in words if "=" not in word]
    params = {}
    for word in words[1:]:
        key, equals, value = word.partition("=")
        if equals:
            params[key.lower()] = value
    kind = words[0][0].lower()
    if kind == "x":
        if len(names) < 3:
            raise NetlistError(f"{source}: {line!r} names no nets and model")
        return Instance(words[0], tuple(names[1:-1]), names[-1], params, line)
    # a primitive element: two nets and a value or model
    if len(names) < 3:
        raise NetlistError(f"{source}: {line!r} is not an element with two nets")
    if len(names) < 4:
        raise NetlistError(f"{source}: {line!r} has two nets and no value")
    return Instance(words[0], tuple(names[1:3]), kind, {"value": names[3]}, line)


def subckts(text, source="netlist"):
    """{name in lower case: Subckt} of every .subckt in text."""
    found, current, ports, instances = {}, None, (), []
    for line in lines(text):
        words = EQUALS.sub("=", line).split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{source}: .subckt {words[1] if len(words) > 1 else ''} inside {current}")
            if len(words) < 2:
                raise NetlistError(f"{source}: a .subckt line with no name")
            current, ports, instances = words[1], tuple(word for word in words[2:] if "=" not in word), []
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{source}: .ends outside a .subckt")
            if current.lower() in found:
                raise NetlistError(f"{source}: .subckt {current} is written twice")
            found[current.lower()] = Subckt(current, ports, tuple(instances))
            current = None
        elif current is not None and not head.startswith("."):
            instances.append(instance(line, source))
    if current is not None:
        raise NetlistError(f"{source}: .subckt {current} has no .ends; the netlist looks cut short")
    return found


def subckt(text, name, source="netlist"):
    found = subckts(text, source).get(name.lower())
    if found is None:
        raise NetlistError(f"{source}: no .subckt {name}")
    return found


def flat_devices(text, cell, model, source="netlist"):
    """The instances of model in cell, which must hold them directly, not in a subcircuit of the file."""
    cells = subckts(text, source)
    top = cells.get(cell.lower())
    if top is None:
        raise NetlistError(f"{source}: no .subckt {cell}")
    for child in top.instances:
        inner = cells.get(child.model.lower())
        if inner is not None and inner.of_model(model):
            raise NetlistError(f"{source}: {child.name} of {cell} holds {model} devices inside .subckt "
                               f"{inner.name}; the benches probe only those placed in {cell} itself")
    return top.of_model(model)


# the SHA-256 of the netlist that a bench ran on, written into its run folder at run time
DIGEST_FILE = "netlist.sha256"
HEX = re.compile(r"[0-9a-f]{64}")


def digest(path):
    """SHA-256 of a file's bytes, in hex."""
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read ({error.strerror})") from None


def record_digest(folder, path):
    """Write the digest of the netlist at path into folder, as sha256sum prints it."""
    target = Path(folder) / DIGEST_FILE
    try:
        target.write_text(f"{digest(path)}  {Path(path).name}\n")
    except OSError as error:
        raise NetlistError(f"{target}: cannot write ({error.strerror})") from None
    return target


def recorded_digest(folder):
    """The digest that a bench recorded in folder; a missing or garbled record raises NetlistError."""
    target = Path(folder) / DIGEST_FILE
    try:
        words = target.read_text().split()
    except FileNotFoundError:
        raise NetlistError(f"{target}: no record of the netlist these figures were simulated on; "
                           f"run signoff again") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{target}: cannot read ({getattr(error, 'strerror', None) or error})") from None
    if not words or not HEX.fullmatch(words[0]):
        raise NetlistError(f"{target}: not a SHA-256 record")
    return words[0]


# parameters that may differ between fingers of one device: Magic gives the shared diffusion to one finger
FINGER_AREAS = ("ad", "as", "pd", "ps")


def parallel(cell):
    """Groups of two or more subcircuit instances in cell with the same model, nets and sizes: a
    device's fingers written one by one, which our writers merge into one instance (m = fingers).
    A netlist that holds them makes the pulse transient 13 to 15 times slower."""
    groups = {}
    for item in cell.instances:
        if not item.name.lower().startswith("x"):
            continue
        sizes = tuple(sorted((key, value) for key, value in item.params.items() if key not in FINGER_AREAS))
        groups.setdefault((item.model.lower(), item.nets, sizes), []).append(item)
    return [members for members in groups.values() if len(members) > 1]


def refuse_parallel(text, name, source="netlist"):
    """NetlistError when cell name of text holds a device as separate parallel instances."""
    found = parallel(subckt(text, name, source))
    if found:
        names = ", ".join(item.name for item in found[0][:4]) + (", ..." if len(found[0]) > 4 else "")
        raise NetlistError(f"{source}: {name} holds {len(found[0])} parallel {found[0][0].model} instances "
                           f"({names}) where one merged instance belongs (m = {len(found[0])})")
