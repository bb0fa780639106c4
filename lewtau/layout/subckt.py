# ==============================================================================
# subckt.py    subcircuit reader for the layout generators
# ==============================================================================

from dataclasses import dataclass
from pathlib import Path

from lewtau import LewtauError


@dataclass
class Device:
    name: str
    model: str
    nets: list
    params: dict


def read_subckt(path, name=None):
    path = Path(path)
    if not path.is_file():
        raise LewtauError(f"schematic {path} does not exist")
    return parse_subckt(path.read_text(), path, name)


def parse_subckt(text, source, wanted=None):
    """The first subcircuit in the text, or the one named wanted."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())

    name, ports, devices = None, [], []
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and (wanted is None or words[1].lower() == wanted.lower()):
            name, ports = words[1], [word for word in words[2:] if "=" not in word]
        elif keyword == ".ends" and name:
            break
        elif name and keyword.startswith("x"):
            params, nodes = {}, []
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = value
                else:
                    nodes.append(word)
            devices.append(Device(words[0][1:], nodes[-1], nodes[:-1], params))
    if name is None:
        raise LewtauError(f"{source} holds no .subckt {wanted}" if wanted else f"{source} holds no .subckt")
    return name, ports, devices


def check_schematic(ports, devices, schematic_path, name=None, command="bias"):
    """The committed schematic must hold the same ports and devices, or LVS would judge another circuit."""
    _, listed_ports, listed = read_subckt(schematic_path, name)

    def key(device):
        sizes = {k: float(v) for k, v in device.params.items() if k in ("w", "l", "nf", "m")}
        return device.name, device.model, tuple(device.nets), tuple(sorted(sizes.items()))

    drawn = {key(device) for device in devices}
    listed = {key(device) for device in listed}
    if listed_ports != ports:
        raise LewtauError(f"{schematic_path} has the ports {' '.join(listed_ports)}, the design {' '.join(ports)}")
    if drawn != listed:
        first = sorted(drawn ^ listed)[0][0]
        raise LewtauError(f"{schematic_path} differs from the netlist of the design at {first}; "
                          f"write it again with lewtau netlist {command}")


def number(device, key, default=None):
    if key not in device.params:
        if default is None:
            raise LewtauError(f"device {device.name} has no {key.upper()}")
        return default
    try:
        return float(device.params[key])
    except ValueError as error:
        raise LewtauError(f"device {device.name}: {key.upper()}={device.params[key]} "
                          "is not a number") from error
