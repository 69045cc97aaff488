"""Subcircuits and instances, written as SPICE."""

from dataclasses import dataclass, field

from .tech import DEVICE_MODELS, MIN_DEVICE_WIDTH


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float

    def line(self):
        if self.w < MIN_DEVICE_WIDTH - 1e-9:
            raise ValueError(f"{self.name}: width {self.w} um is under the model's {MIN_DEVICE_WIDTH} um")
        model = DEVICE_MODELS[self.kind]
        nets = f"{self.drain} {self.gate} {self.source} {self.body}"
        return f"x{self.name} {nets} {model} w={self.w:g} l={self.l:g}"


@dataclass
class Instance:
    name: str
    subcircuit: str
    nets: list

    def line(self):
        return f"x{self.name} {' '.join(self.nets)} {self.subcircuit}"


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)

    def add(self, name, kind, drain, gate, source, body, w, l):
        if any(device.name == name for device in self.devices):
            raise ValueError(f"{self.name}: device {name} twice")
        device = Device(name, kind, drain, gate, source, body, w, l)
        self.devices.append(device)
        return device

    def place(self, name, subcircuit, nets):
        if len(nets) != len(subcircuit.ports):
            raise ValueError(f"{name}: {len(nets)} nets for {len(subcircuit.ports)} ports of {subcircuit.name}")
        instance = Instance(name, subcircuit.name, list(nets))
        self.instances.append(instance)
        return instance

    def spice(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [device.line() for device in self.devices]
        lines += [instance.line() for instance in self.instances]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def write(path, subcircuits, title):
    text = f"* {title}\n" + "\n".join(subcircuit.spice() for subcircuit in subcircuits)
    with open(path, "w") as handle:
        handle.write(text)
