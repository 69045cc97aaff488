"""What a generator returns: the drawn cell, its twin, its ports and the facts checks need."""

from dataclasses import dataclass, field

import klayout.db as db

from .draw import Canvas
from .netlist import Subcircuit
from .tech import DBU


@dataclass
class Port:
    name: str
    metal: str
    x: float
    y: float
    use: str = "signal"
    direction: str = "inout"


@dataclass
class Block:
    canvas: Canvas
    twin: Subcircuit
    ports: list = field(default_factory=list)
    width: float = 0.0
    height: float = 0.0
    row: bool = False
    facts: dict = field(default_factory=dict)

    @property
    def name(self):
        return self.twin.name

    @property
    def cell(self):
        return self.canvas.cell

    def port(self, name, metal, x, y, use="signal", direction="inout"):
        if name not in self.twin.ports:
            raise ValueError(f"{self.name}: {name} is not a port of the twin")
        self.canvas.label(metal, name, x, y)
        self.ports.append(Port(name, metal, x, y, use, direction))

    def outline(self, width, height):
        self.width, self.height = width, height
        self.canvas.rect("boundary", 0, 0, width, height)

    def check_ports(self):
        labelled = {port.name for port in self.ports}
        missing = [name for name in self.twin.ports if name not in labelled]
        if missing:
            raise ValueError(f"{self.name}: ports without a label: {' '.join(missing)}")

    def write_gds(self, path):
        self.check_ports()
        layout = db.Layout()
        layout.dbu = DBU
        target = layout.create_cell(self.name)
        target.copy_tree(self.cell)
        layout.write(path)


def new_block(name, ports):
    layout = db.Layout()
    layout.dbu = DBU
    return Block(Canvas(layout, name), Subcircuit(name, list(ports)))
