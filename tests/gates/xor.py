"""XOR gates: no coshift cell copies a kit cell on Activ, GatPoly and Metal1
(flow/xor_kit.py: XOR area below COPY_FRACTION of the summed area), and the
check fires on kit cells planted in a GDS: copied as is, mirrored and moved, one
shape nudged by 5 nm, and with an added Metal1 box that brings the XOR just
below the limit; the same box just above the limit is not a copy."""
import common
import xor_kit

GDS_DIR = common.BUILD / "gds"
PLANTED = "sg13g2_inv_1"  # the kit cell copied for the self-test
STEP = 5                  # nm, one layout grid step


def gate_xor_no_kit_copy(run_dir):
    """Each of our cells is far from every kit cell in every orientation."""
    kit = xor_kit.kit_signatures()
    cells = common.cells()
    assert cells, "no cells under cells/"
    for cell in cells:
        gds = GDS_DIR / f"{cell}.gds"
        assert gds.is_file(), f"missing layout {gds} (run `make gds`)"
        found, _ = xor_kit.check_gds(gds, cell, kit)
        assert not found, f"{cell} copies kit cell {' '.join(found[0])}"


def gate_xor_catches_planted_kit_cell(run_dir):
    """Copies of a kit cell (as is; mirrored and moved; one Metal1 shape nudged
    5 nm; an added Metal1 box putting the XOR one grid row below the limit) are
    found; with the box one grid row taller (XOR just above the limit) not."""
    import klayout.db as db
    kit = xor_kit.kit_signatures()
    src = db.Layout()
    src.read(str(xor_kit.kit_gds()[0][0]))
    kit_cell = next(k for k in kit if k.name == PLANTED)
    out = db.Layout()
    out.dbu = xor_kit.DBU
    m1 = out.layer(*xor_kit.LAYERS["Metal1"])
    # an isolated Metal1 box of width w beside the copy adds XOR area b = w h and
    # our area b: fraction b / (2 A + b) = F at b = 2 A F / (1 - F)
    area = sum(kit_cell.areas)
    w = 1000
    b_limit = 2 * area * xor_kit.COPY_FRACTION / (1 - xor_kit.COPY_FRACTION)
    h_limit = b_limit / w
    below, above = int(h_limit // STEP) * STEP, (int(h_limit // STEP) + 1) * STEP
    cases = {"planted_r0": (db.Trans(), None, True),
             "planted_my_moved": (db.Trans(2, True, 7300, 11000), None, True),
             "planted_nudged": (db.Trans(), "nudge", True),
             "planted_box_below_limit": (db.Trans(), below, True),
             "planted_box_above_limit": (db.Trans(), above, False)}
    for name, (trans, edit, _) in cases.items():
        cell = out.create_cell(name)
        cell.copy_tree(src.cell(PLANTED))
        cell.flatten(True)
        cell.transform(trans)
        if edit == "nudge":
            next(iter(cell.shapes(m1).each())).transform(db.Trans(STEP, 0))
        elif edit is not None:
            box = cell.bbox()
            cell.shapes(m1).insert(db.Box(box.left, box.top + 2000, box.left + w, box.top + 2000 + edit))
    gds = run_dir / "planted.gds"
    out.write(str(gds))
    for name, (_, _, copy) in cases.items():
        found, (near, fraction) = xor_kit.check_gds(gds, name, kit)
        hit = any(e[0] == PLANTED for e in found)
        assert hit == copy, (f"{name}: XOR {fraction:.5f} of the summed area (limit "
                             f"{xor_kit.COPY_FRACTION}) {'not ' if copy else ''}called a copy of {PLANTED}")
