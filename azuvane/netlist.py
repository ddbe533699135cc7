import re
from dataclasses import dataclass
from pathlib import Path

KIT_DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos", "rhigh", "rppd", "rsil", "cap_cmim")
SIZE_PARAMETERS = ("w", "l")
PREFIXED = re.compile(r"^[0-9]*\.?[0-9]+[fpnum]$")


class NetlistError(Exception):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    parameters: dict


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instances(text):
    found = []
    for line in logical_lines(text):
        if not line.lower().startswith("x"):
            continue
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        positional = [token for token in tokens if "=" not in token]
        if len(positional) < 3:
            raise NetlistError(f"instance without nodes or model: {line!r}")
        parameters = {}
        for token in tokens:
            if "=" in token:
                key, value = token.split("=", 1)
                parameters[key.lower()] = value.strip("'\"")
        found.append(Instance(positional[0], positional[1:-1], positional[-1], parameters))
    return found


def bare_sizes(text):
    devices = [device for device in instances(text) if device.model in KIT_DEVICES]
    if not devices:
        raise NetlistError("no kit devices in the netlist")
    bare = []
    for device in devices:
        for name in SIZE_PARAMETERS:
            value = device.parameters.get(name)
            if value is None:
                bare.append(f"{device.name}: no {name}")
            elif not PREFIXED.match(value):
                bare.append(f"{device.name}: {name}={value} has no SI prefix")
    return bare


def check_file(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    return bare_sizes(path.read_text())
