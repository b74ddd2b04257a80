"""This path's own reader of a cell's definition, cells/CELL/CELL.json (read
with json.load; nothing from flow/): the pins, the supply each power pin
carries and, from it and the corner's name, the voltage of every pin.

The names sim.corner() gives the supplies: the corner name's first voltage is
the library supply vddl (sim name VDD), its second vddh (VDDH); ground VSS."""
import json
from dataclasses import dataclass

from common import ROOT, FlowError

from . import sim

SUPPLY_OF = {"vddl": "VDD", "vddh": "VDDH"}     # library supply -> sim.corner()'s name
GROUND = "VSS"


@dataclass
class Cell:
    name: str
    kind: str                 # LH, HL, iso, ...
    pins: dict                # name -> the definition's pin dict, in subcircuit order
    inp: str                  # the one input
    out: str                  # the one output

    def of(self, direction):
        return [n for n, p in self.pins.items() if p["direction"] == direction]

    def sim_supply(self, pin):
        """sim.corner()'s name of the supply on a power or ground pin."""
        p = self.pins[pin]
        return GROUND if p["direction"] == "ground" else SUPPLY_OF[p["supply"]]

    def rail(self, pin):
        """sim name of the supply a signal pin swings to (its related power pin's)."""
        return self.sim_supply(self.pins[pin]["related_power"])

    def volts(self, pin, corner_name):
        """Voltage of a power or ground pin at the corner, from the corner's name."""
        return sim.corner(corner_name)["supplies"][self.sim_supply(pin)]

    def ports(self):
        """sim.measure_points()'s pin names (input, output, VDD, VDDH, VSS) -> our pins."""
        out = {self.inp: self.inp, self.out: self.out}
        for n in self.of("power") + self.of("ground"):
            out[self.sim_supply(n)] = n
        return out


def read(cell):
    """The definition of `cell`; FlowError (one line) when it is missing or is not a
    one-input, one-output cell with known supplies."""
    path = ROOT / "cells" / cell / f"{cell}.json"
    if not path.is_file():
        raise FlowError(f"no cell definition {path}")
    try:
        d = json.loads(path.read_text())
        pins = {p["name"]: p for p in d["pins"]}
        kind = d["kind"]
    except (ValueError, KeyError, TypeError) as e:
        raise FlowError(f"unreadable cell definition {path}: {e}") from None
    ins = [n for n, p in pins.items() if p.get("direction") == "input"]
    outs = [n for n, p in pins.items() if p.get("direction") == "output"]
    if len(ins) != 1 or len(outs) != 1:
        raise FlowError(f"{path}: the cross-check handles one input and one output pin")
    c = Cell(cell, kind, pins, ins[0], outs[0])
    bad = [n for n in c.of("power") if pins[n].get("supply") not in SUPPLY_OF]
    if bad or len(c.of("ground")) != 1:
        raise FlowError(f"{path}: power pins {' '.join(bad)} carry no known supply, or not one ground pin")
    for n in ins + outs:
        for key in ("related_power", "related_ground"):
            if pins[n].get(key) not in pins:
                raise FlowError(f"{path}: pin {n} {key} {pins[n].get(key)} is not a pin of the cell")
    return c
