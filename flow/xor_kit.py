#!/usr/bin/env python3
"""Is any coshift cell a copy of a kit cell?  KLayout XOR of Activ, GatPoly and
Metal1 of each cell against every cell of the kit's sg13g2_stdcell GDS and the
level shifters of sg13g2_io.

usage: xor_kit.py [--gds-dir DIR] CELL...     exit 1 if a cell copies a kit cell

A cell copies a kit cell when, for one of the orientations R0, MX, MY, R180,
the two aligned either on the prBoundary lower-left or on the lower-left of the
three layers' bounding box (a copy moved off its boundary is still caught), the
XOR area of the three layers is below COPY_FRACTION of the two cells' summed
area: an exact copy has none, a traced one with shapes nudged or a few added
little.  Independently drawn cells lie far above (README.md gives each
cell's closest).  Flat per cell, single thread.  The closest kit cell
is printed as information.
"""
import argparse
import sys
from pathlib import Path

import common

DBU = 0.001  # um; every Signature is held in this unit whatever its file uses
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}
BOUNDARY = (189, 4)
COPY_FRACTION = 0.10  # XOR area / (our area + kit cell area), three layers
ORIENTATIONS = {"R0": (0, False), "MX": (0, True), "MY": (2, True), "R180": (2, False)}
# (rotation in 90 degree steps, mirror about the x axis): MY = R180 then MX


def kit_gds():
    """[(GDS path, cell filter)] of the kit libraries we compare against."""
    k = common.kit() / "libs.ref"
    return [(k / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds", lambda n: True),
            (k / "sg13g2_io" / "gds" / "sg13g2_io.gds", lambda n: "Level" in n)]


class Signature:
    """Flat, merged Activ/GatPoly/Metal1 of one cell and its prBoundary (or None)."""

    def __init__(self, layout, cell):
        import klayout.db as db
        self.name = cell.name
        scale = db.ICplxTrans(layout.dbu / DBU)

        def flat(layer):
            li = layout.find_layer(*layer)
            r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
            return r.transformed(scale).merged()

        self.layers = {name: flat(layer) for name, layer in LAYERS.items()}
        b = flat(BOUNDARY)
        self.boundary = b.bbox() if not b.is_empty() else None
        self.areas = tuple(r.area() for r in self.layers.values())

    def bbox(self):
        import klayout.db as db
        box = db.Box()
        for r in self.layers.values():
            box += r.bbox()
        return box

    def placed(self, orientation, other):
        """Copies of our layers in `orientation`, each alignment on `other`:
        {alignment: {layer: Region}}"""
        import klayout.db as db
        rot, mirror = ORIENTATIONS[orientation]
        t = db.Trans(rot, mirror, 0, 0)
        turned = {n: r.transformed(t) for n, r in self.layers.items()}
        anchors = {}
        if self.boundary is not None and other.boundary is not None:
            anchors["boundary"] = (self.boundary.transformed(t).p1, other.boundary.p1)
        anchors["bbox"] = (self.bbox().transformed(t).p1, other.bbox().p1)
        out = {}
        for align, (ours, theirs) in anchors.items():
            shift = db.Trans(theirs - ours)
            out[align] = {n: r.transformed(shift) for n, r in turned.items()}
        return out


def signatures(gds, keep=lambda n: True):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    return [Signature(layout, c) for c in layout.each_cell() if keep(c.name)]


def kit_signatures():
    sigs = []
    for gds, keep in kit_gds():
        if not gds.is_file():
            raise common.NoKit(f"missing kit layout {gds}")
        sigs += signatures(gds, keep)
    return sigs


def compare(ours, kit):
    """(copies [(kit cell, orientation, alignment)], (closest kit cell, XOR fraction))
    of one Signature against the kit's; fraction = XOR area / summed area."""
    copies, closest = [], (None, float("inf"))
    for other in kit:
        total = sum(ours.areas) + sum(other.areas)
        for orientation in ORIENTATIONS:
            for align, layers in ours.placed(orientation, other).items():
                fraction = sum((layers[n] ^ other.layers[n]).area() for n in LAYERS) / total
                if fraction < COPY_FRACTION:
                    copies.append((other.name, orientation, align))
                if fraction < closest[1]:
                    closest = (f"{other.name} {orientation} {align}", fraction)
    return copies, closest


def check_gds(gds, cell, kit):
    """compare() for one cell of a GDS file."""
    found = signatures(gds, lambda n: n == cell)
    if not found:
        raise common.FlowError(f"{gds}: no cell {cell}")
    return compare(found[0], kit)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds-dir", default=str(common.BUILD / "gds"))
    ap.add_argument("cells", nargs="+")
    a = ap.parse_args()
    kit = kit_signatures()
    for c in a.cells:
        common.check_cell(c)
    copies = 0
    for c in a.cells:
        gds = Path(a.gds_dir) / f"{c}.gds"
        if not gds.is_file():
            raise common.FlowError(f"missing layout {gds} (run `make gds`)")
        found, (near, fraction) = check_gds(gds, c, kit)
        verdict = "COPIES " + ", ".join(" ".join(e) for e in found) if found else "copies no kit cell"
        print(f"{c}: {verdict} (closest {near}, XOR {fraction:.3f} of the summed area, "
              f"limit {COPY_FRACTION})")
        copies += bool(found)
    return 1 if copies else 0


if __name__ == "__main__":
    sys.exit(common.main_guard(main))
