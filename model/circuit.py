"""Devices of the netlist as the model sees them"""

import re
from dataclasses import dataclass, field

KINDS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos", "rhigh": "rhigh", "npn13g2": "npn"}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class CircuitError(ValueError):
    """A netlist that the model cannot read or in which it cannot find a part."""


def value(text):
    """Return the number of a SPICE value such as 0.45u or 1meg."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise CircuitError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


@dataclass
class Device:
    """One kit device instance, flattened: its path, kind, nets (in the kit's terminal order) and sizes."""

    path: str
    kind: str
    model: str
    nets: tuple
    params: dict = field(default_factory=dict)

    @property
    def width(self):
        return value(self.params.get("w", "0"))

    @property
    def length(self):
        return value(self.params.get("l", "0"))

    @property
    def channel(self):
        """Drain and source of a MOS as an unordered pair, since extraction may swap them."""
        return frozenset(self.nets[0:3:2])

    @property
    def gate(self):
        return self.nets[1]

    def area_like(self, other):
        """Tell whether two devices have the same model, width and length."""
        return (self.model, self.width, self.length) == (other.model, other.width, other.length)

    @property
    def signature(self):
        """Devices with the same signature are identical and in parallel."""
        nets = (self.channel, self.nets[1], self.nets[3:]) if self.kind in ("nmos", "pmos") else self.nets
        return (self.model, nets, tuple(sorted(self.params.items())))


def logical_lines(text):
    """Return the netlist's lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Return {name: (ports, lines)} of every .subckt in the netlist, names in lower case."""
    result = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
        elif head == ".ends":
            if current is None:
                raise CircuitError(".ends without .subckt")
            result[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise CircuitError(f"subcircuit {current[0]} has no .ends")
    return result


def instance(line):
    """Return (name, nets, model, params) of an X line."""
    words = line.split()
    params = {}
    positional = []
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            params[key.lower()] = text.lower()
        else:
            positional.append(word.lower())
    if len(positional) < 2:
        raise CircuitError(f"instance without nets or model: {line}")
    return words[0].lower(), tuple(positional[:-1]), positional[-1], params


def flatten(text, top):
    """Return the kit devices inside subcircuit top, with nets named from top's point of view."""
    cells = subcircuits(text)
    if top not in cells:
        raise CircuitError(f"the netlist has no subcircuit {top}")
    devices = []

    def walk(cell, prefix, mapping):
        ports, lines = cells[cell]
        for line in lines:
            if not line.lower().startswith("x"):
                continue
            name, nets, model, params = instance(line)
            nets = tuple(mapping.get(net, prefix + net) for net in nets)
            if model in cells:
                inner_ports = cells[model][0]
                if len(inner_ports) != len(nets):
                    raise CircuitError(f"{prefix}{name} has {len(nets)} nets for {len(inner_ports)} ports of {model}")
                inner = dict(zip(inner_ports, nets))
                inner.setdefault("0", "0")
                walk(model, f"{prefix}{name}.", inner)
            elif model in KINDS:
                # Count an instance with m=N as its N units
                units = params.pop("m", "1")
                count = round(value(units))
                if count < 1 or abs(value(units) - count) > 1e-9:
                    raise CircuitError(f"{prefix}{name} has m={units}, not a whole number of units")
                for unit in range(count):
                    path = prefix + name if count == 1 else f"{prefix}{name}#{unit}"
                    devices.append(Device(path, KINDS[model], model, nets, dict(params)))

    ports = cells[top][0]
    walk(top, "", {port: port for port in ports} | {"0": "0"})
    return devices


def groups(devices):
    """Return lists of identical parallel devices, in netlist order."""
    found = {}
    for device in devices:
        found.setdefault(device.signature, []).append(device)
    return list(found.values())


def divider_chain(devices, supply="vdd", ground="vss"):
    """Return the rhigh units of the divider from supply to ground, in order."""
    resistors = [device for device in devices if device.kind == "rhigh" and device.nets[0] != device.nets[1]]
    chain = []
    net = supply
    used = set()
    while net != ground:
        step = [device for device in resistors if device.path not in used and net in device.nets[:2]]
        if len(step) != 1:
            raise CircuitError(f"the divider does not continue in one unit from net {net} ({len(step)} found)")
        unit = step[0]
        used.add(unit.path)
        chain.append(unit)
        net = unit.nets[1] if unit.nets[0] == net else unit.nets[0]
        if len(chain) > 10000:
            raise CircuitError("the divider chain does not end")
    return chain


def split_divider(chain, tap="fall"):
    """Return the units above and below tap."""
    for index, unit in enumerate(chain):
        if tap in unit.nets[:2] and index + 1 < len(chain) and tap in chain[index + 1].nets[:2]:
            return chain[:index + 1], chain[index + 1:]
    raise CircuitError(f"the divider has no tap {tap}")


@dataclass
class Dac:
    """The DAC's devices: reference mirror, PMOS diode units and the unit groups of each bit."""

    reference: Device
    copy: Device
    diodes: list
    bits: list
    steering: list


def find_dac(devices, reference_net="ib_dac", supply="vdd", output="fall"):
    """Find the trim DAC by its connections: an NMOS mirror from reference_net into PMOS diode units."""
    mirror = [d for d in devices if d.kind == "nmos" and d.gate == reference_net]
    reference = [d for d in mirror if reference_net in d.channel]
    copy = [d for d in mirror if reference_net not in d.channel]
    if len(reference) != 1 or len(copy) != 1:
        raise CircuitError(f"no single NMOS mirror from {reference_net}")
    gate = next(iter(copy[0].channel - {"vss"}))
    diodes = [d for d in devices if d.kind == "pmos" and d.gate == gate and d.channel == {gate, supply}]
    units = [d for d in devices if d.kind == "pmos" and d.gate == gate and gate not in d.channel]
    if not diodes or not units:
        raise CircuitError(f"no PMOS diode or unit on the DAC gate line {gate}")

    # Sort the units into bits by the size of each drain group
    drains = {}
    for unit in units:
        drains.setdefault(unit.channel, []).append(unit)
    bits = sorted(drains.values(), key=len)
    sizes = [len(group) for group in bits]
    if sizes != [2 ** bit for bit in range(len(bits))]:
        raise CircuitError(f"the DAC's unit groups hold {sizes} units, not a binary series")

    # Find the switch that steers each bit into the output
    steering = []
    for group in bits:
        drain = next(iter(group[0].channel - {supply}))
        switch = [d for d in devices if d.kind == "pmos" and d.channel == {drain, output}]
        if len(switch) != 1:
            raise CircuitError(f"bit drain {drain} has {len(switch)} switches to {output}, not one")
        steering.append(switch[0])
    return Dac(reference[0], copy[0], diodes, bits, steering)


@dataclass
class Comparator:
    """The comparator's input halves on each side, its load halves and the first stage's output net."""

    plus: list
    minus: list
    load_diode: list
    load_output: list
    first: str


def find_comparator(devices, reference_net="vbg"):
    """Find the comparator by its connections: an NMOS pair with one side on reference_net, and its PMOS mirror load."""
    plus = [d for d in devices if d.kind == "nmos" and d.gate == reference_net]
    if not plus:
        raise CircuitError(f"no NMOS input on {reference_net}")
    shared = set(plus[0].channel)
    minus = [d for d in devices if d.kind == "nmos" and d.gate != reference_net and d.channel & shared
             and len(d.channel) == 2 and d.area_like(plus[0])]
    tails = set.intersection(*[set(d.channel) for d in plus + minus]) if minus else set()
    if len(tails) != 1:
        raise CircuitError("the comparator's input pair does not share one tail")
    tail = tails.pop()
    mirror = set.union(*[set(d.channel) for d in plus]) - {tail}
    first = set.union(*[set(d.channel) for d in minus]) - {tail}
    if len(mirror) != 1 or len(first) != 1:
        raise CircuitError("each side of the comparator's input pair must drive one net")
    mirror, first = mirror.pop(), first.pop()
    load_diode = [d for d in devices if d.kind == "pmos" and mirror in d.channel and d.gate == mirror]
    load_output = [d for d in devices if d.kind == "pmos" and first in d.channel and d.gate == mirror]
    if not load_diode or not load_output:
        raise CircuitError("the comparator has no PMOS mirror load on its input pair")
    return Comparator(plus, minus, load_diode, load_output, first)


def instance_path(device, instance_name):
    """Return ngspice's name of the kit model inside a device, as used in @name[gm].

    A unit of an instance with m=N takes the instance's name. The model reads gm over ids there,
    which the N identical units share.
    """
    inner = "n" + device.model if device.kind in ("nmos", "pmos") else "nr1"
    return f"n.{instance_name}.{device.path.partition('#')[0]}.{inner}"


def perturbed(text, cell, index_port="perturb_index", step=1e-3):
    """Return the netlist with a switched source in series with one device of each group in cell, and the groups.

    The source sits in the gate of a MOS, the base of an npn13G2 and the first terminal of an
    rhigh. Source k is step volts while the port index_port is at k and zero otherwise, so one DC
    sweep of that port moves one group at a time. cell gains index_port as its last port.
    """
    start = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\b.*$", text)
    if not start:
        raise CircuitError(f"the netlist has no subcircuit {cell}")
    end = re.search(r"(?im)^\.ends\b", text[start.end():])
    if not end:
        raise CircuitError(f"subcircuit {cell} has no .ends")
    body = text[start.end():start.end() + end.start()]
    devices = flatten(text, cell)
    if any("." in device.path for device in devices):
        raise CircuitError(f"{cell} holds subcircuits: perturbation needs a flat cell")
    found = [group for group in groups(devices) if group[0].kind in ("nmos", "pmos", "npn", "rhigh")]

    # Move one terminal of each group's first device to a node of its own
    lines = logical_lines(body)
    names = {line.split()[0].lower(): number for number, line in enumerate(lines)}
    sources = []
    for number, group in enumerate(found, start=1):
        device = group[0]
        name, _, _ = device.path.partition("#")
        words = lines[names[name]].split()
        terminal = {"nmos": 2, "pmos": 2, "npn": 2, "rhigh": 1}[device.kind]
        original = words[terminal]
        # Split one unit out of an instance that holds several
        if "#" in device.path:
            others = [word for word in words if not word.lower().startswith("m=")]
            count = sum(1 for unit in group if unit.path.startswith(name + "#"))
            lines[names[name]] = " ".join(others + ([f"m={count - 1}"] if count > 2 else []))
            words = [f"{others[0]}_unit"] + others[1:]
            words[terminal] = f"perturb_node_{number}"
            lines.append(" ".join(words))
        else:
            words[terminal] = f"perturb_node_{number}"
            lines[names[name]] = " ".join(words)
        sources.append(f"Bperturb_{number} perturb_node_{number} {original} "
                       f"v={step:g}*(abs(v({index_port})-{number})<0.5)")
    header = start.group(0).rstrip() + f" {index_port}"
    cell_text = header + "\n" + "\n".join(lines + sources) + "\n"
    return text[:start.start()] + cell_text + text[start.end() + end.start():], found
