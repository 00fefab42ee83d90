import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+", re.IGNORECASE)
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(RuntimeError):
    pass


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    lines: tuple


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    nets: tuple


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {current[0]} is not closed before {words[1]}")
            ports = tuple(word for word in words[2:] if "=" not in word)
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without a subcircuit")
            found[current[0]] = Subcircuit(current[0], current[1], tuple(current[2]))
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} is not closed")
    return found


# a capacitance, with a scale letter and an optional F
def value(text):
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[afpnumkg])?f?", text.lower())
    if not match:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2) or "", 1.0)


def instance_parts(line):
    words = [word for word in line.split() if "=" not in word]
    return words[0], words[1:-1], words[-1].lower()


# a subcircuit from the netlist, or else from its schematic in spice/
def lookup(found, name):
    if name in found:
        return found[name]
    schematic = ROOT / "spice" / f"{name}.spice"
    if not schematic.exists():
        raise NetlistError(f"subcircuit {name} is in neither the netlist nor spice/")
    circuits = subcircuits(schematic.read_text())
    if name not in circuits:
        raise NetlistError(f"{schematic} does not define {name}")
    return circuits[name]


# Kit devices below a subcircuit, each with its path as ngspice names it and its nets named by
# the top subcircuit's ports where they reach one.
def devices(found, name, prefix="", nets=None):
    circuit = lookup(found, name)
    nets = nets or {port.lower(): port.lower() for port in circuit.ports}
    result = []
    for line in circuit.lines:
        if line[0].lower() != "x":
            continue
        instance, terminals, child = instance_parts(line)
        mapped = tuple(nets.get(net.lower(), f"{prefix}{net.lower()}") for net in terminals)
        path = f"{prefix}{instance.lower()}"
        if KIT_DEVICE.fullmatch(child):
            result.append(Device(path, child, mapped))
            continue
        ports = lookup(found, child).ports
        if len(ports) != len(mapped):
            raise NetlistError(f"{instance} gives {len(mapped)} nets to {child}, which has {len(ports)} ports")
        result += devices(found, child, f"{path}.", {port.lower(): net for port, net in zip(ports, mapped)})
    return result


# the switch that steers each element onto an output, found by its gate port and drain
def output_switches(device_list, gate_prefix, drain, count):
    switches = {}
    for device in device_list:
        drain_net, gate_net = device.nets[0], device.nets[1]
        match = re.fullmatch(rf"{gate_prefix.lower()}(\d+)", gate_net)
        if match and drain_net == drain.lower():
            index = int(match.group(1))
            if index in switches:
                raise NetlistError(f"two switches drive {drain} from {gate_net}")
            switches[index] = device
    if sorted(switches) != list(range(count)):
        raise NetlistError(f"found the {drain} switches of elements {sorted(switches)}, expected 0 to {count - 1}")
    return [switches[index] for index in range(count)]


# capacitance from the extraction on a port of a subcircuit, to any other net
def port_capacitance(found, name, port):
    total = 0.0
    for line in found[name].lines:
        words = line.split()
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise NetlistError(f"capacitor line {line!r} is incomplete")
        if port.lower() in (words[1].lower(), words[2].lower()) and words[1].lower() != words[2].lower():
            total += value(words[3])
    return total
