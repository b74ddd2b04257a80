#!/usr/bin/env python3
"""DRC: the kit's run_drc.py (--no_density --mp=1 --density_thr=1, all rule
decks including the extra ones) on each cell in the placements it meets:

  alone        the cell by itself
  row          sg13g2_inv_1 | CELL | sg13g2_dfrbp_1, abutted
  row_flipped  the same row mirrored about the x-axis (an alternate row)
  row_mirrored sg13g2_inv_1 | CELL mirrored about the y-axis | sg13g2_dfrbp_1
  stacked      the row with flipped kit rows directly above and below, so the
               vertical NWell spacings (NW.b1) to the next rows are exercised
  array        2 rows x 3 copies, the second row flipped onto the shared VDD rail
  shared_vss   2 rows x 2 copies, the lower row flipped onto the shared VSS rail,
               both rows' VDDH Metal2 tracks joined left of the rows: one VDDH
               net, so the two rows' 3.3 V NWells, 0.78 um apart (2 x (VSS tie
               0.15 + NW.f 0.24)), need only NW.b (0.62, same net)
and one placement that must fail, run by the gates only (FAILING_CONTEXTS):
  shared_vss_two_vddh  shared_vss with the VDDH tracks not joined: two VDDH
               nets 0.78 um apart, below NW.b1 (1.80): NW.b1.nets

Kit cells are placed by reference from the kit's GDS into a context layout
written under build/drc/CELL/CONTEXT/ (nothing is copied into the sources).
Violations are counted from the lyrdb with klayout.rdb.  One line per context;
exit 1 when any count is above zero.

Two NWell rules are checked here in addition to the kit's decks (check_gds, so
in every context and in the block's DRC), both from one net extraction in
which nets are traced through Activ *minus GatPoly* (source/drain), Cont,
Metal1-5 and Via1-4, and not through the NWell (nwells()):
  NW.b1.nets    NW.b1 (1.80 um between NWells of different nets); a well's net
                is that of its ties.  The kit deck traces NWell nets through
                Activ including the channels under the gates, so in any cell
                with a transistor path from VDD to VDDH (every level shifter)
                both NWells are one "net" for it and its NW.b1 never fires: a
                3.3 V NWell 5 nm closer than 1.80 um to the row's 1.2 V NWell
                passes the kit deck (tests/cases/*_drc_limit_nwell_space.tcl).
  NW.b1.merged  one NWell (touching or overlapping wells merge into one shape)
                that holds ties of two or more nets, or both a 1.2 V PMOS
                (sg13_lv_pmos: Activ in pSD under GatPoly, outside ThickGateOx)
                and a 3.3 V PMOS (sg13_hv_pmos: inside ThickGateOx).  Two
                NWells drawn touching are one shape: no spacing check sees
                them, neither the kit deck nor NW.b1.nets
                (tests/cases/*_drc_nwell_touch.tcl); only LVS would, as
                a VDD-VDDH short.  Counted once per well and kind.

usage: drc.py CELL... [--context NAME]... [--gds FILE] [--run-dir DIR]
"""
import argparse
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

CONTEXTS = ("alone", "row", "row_flipped", "row_mirrored", "stacked", "array", "shared_vss")
# a placement that must fail (run by the gates only, not by `make drc`)
FAILING_CONTEXTS = ("shared_vss_two_vddh",)
KNOWN_CONTEXTS = CONTEXTS + FAILING_CONTEXTS
SHARED_VSS_COPIES = 2  # cells per row in the shared_vss contexts
LEFT, RIGHT = "sg13g2_inv_1", "sg13g2_dfrbp_1"
# kit cells for the rows above and below (sg13g2_dlhq_1 has the lowest NWell
# edge of the library, 1.595 um)
FILLER_ROW = ("sg13g2_dfrbp_1", "sg13g2_dlhq_1", "sg13g2_inv_1")
BOUNDARY = (189, 4)
# (layer, datatype): NWell, Activ, pSD, GatPoly, Cont, ThickGateOx, Metal1..5,
# Via1..4 and the Metal2 pin text
L_NWELL, L_ACTIV, L_PSD, L_POLY, L_CONT, L_TGO = (31, 0), (1, 0), (14, 0), (5, 0), (6, 0), (44, 0)
L_METALS = ((8, 0), (10, 0), (30, 0), (50, 0), (67, 0))
L_VIAS = ((19, 0), (29, 0), (49, 0), (66, 0))
L_M2_TEXT = (10, 25)
PARALLEL = 2  # kit DRC runs at once (single-threaded each)


def kit_gds():
    return common.kit() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"


def width(ly, cell):
    import klayout.db as db
    b = db.Region(cell.begin_shapes_rec(ly.layer(*BOUNDARY))).bbox()
    if b.empty():
        raise common.FlowError(f"cell {cell.name} has no prBoundary {BOUNDARY}")
    return b.width(), b.height()


def check_context_name(name):
    if name not in KNOWN_CONTEXTS:
        raise common.FlowError(f"unknown DRC context '{name}' (contexts: {' '.join(KNOWN_CONTEXTS)})")
    return name


def vddh_track(ly, cell):
    """(y0, y1) of the cell's VDDH Metal2 track: the Metal2 under its VDDH label."""
    import klayout.db as db
    m2 = db.Region(cell.begin_shapes_rec(ly.layer(*L_METALS[1]))).merged()
    for s in cell.shapes(ly.layer(*L_M2_TEXT)).each(db.Shapes.STexts):
        if s.text_string == "VDDH":
            track = m2.interacting(db.Region(db.Box(s.text_pos, s.text_pos).enlarged(1)))
            if not track.is_empty():
                return track.bbox().bottom, track.bbox().top
    raise common.FlowError(f"cell {cell.name} has no VDDH label on a Metal2 track")


def build_context(name, cell, gds, out_gds):
    """Write the context layout for `name`; returns its top cell name."""
    import klayout.db as db
    check_context_name(name)
    ly = db.Layout()
    ly.read(str(kit_gds()))
    ly.read(str(gds))
    me = ly.cell(cell)
    if me is None:
        raise common.FlowError(f"{gds} has no cell {cell}")
    W, H = width(ly, me)
    top_name = cell if name == "alone" else f"ctx_{name}_{cell}"
    top = ly.create_cell(f"ctx_{name}_{cell}") if name != "alone" else None

    def put(c, x, y, flip_x=False, mirror_y=False):
        if mirror_y:
            t = db.Trans(db.Trans.M90, x + width(ly, c)[0], y)
        elif flip_x:
            t = db.Trans(db.Trans.M0, x, y + H)
        else:
            t = db.Trans(db.Trans.R0, x, y)
        top.insert(db.CellInstArray(c.cell_index(), t))
        return width(ly, c)[0]

    def kit(n):
        c = ly.cell(n)
        if c is None:
            raise common.NoKit(f"kit GDS has no {n}")
        return c

    def row(y, flipped=False, mirror_me=False):
        put(kit(LEFT), -width(ly, kit(LEFT))[0], y, flipped)
        put(kit(RIGHT), put(me, 0, y, flipped, mirror_me), y, flipped)

    def kit_row(y):
        """flipped kit cells covering the span of row()"""
        x0 = -width(ly, kit(LEFT))[0]
        x1 = W + width(ly, kit(RIGHT))[0]
        x, i = x0, 0
        while x < x1:
            x += put(kit(FILLER_ROW[i % len(FILLER_ROW)]), x, y, True)
            i += 1

    if name == "row":
        row(0)
    elif name == "row_flipped":
        row(0, flipped=True)
    elif name == "row_mirrored":
        row(0, mirror_me=True)
    elif name == "stacked":
        row(0)
        kit_row(H)
        kit_row(-H)
    elif name == "array":
        for i in range(3):
            put(me, i * W, 0)
            put(me, i * W, H, True)
    elif name in ("shared_vss", "shared_vss_two_vddh"):
        for i in range(SHARED_VSS_COPIES):
            put(me, i * W, 0)
            put(me, i * W, -H, True)
        if name == "shared_vss":
            # one VDDH net: both rows' VDDH Metal2 tracks run left out of the
            # rows into a Metal2 bar (track-wide, one track width left of the cells)
            y0, y1 = vddh_track(ly, me)
            m2 = top.shapes(ly.layer(*L_METALS[1]))
            t = y1 - y0
            for a, b in ((y0, y1), (-y1, -y0)):
                m2.insert(db.Box(-2 * t, a, 0, b))
            m2.insert(db.Box(-2 * t, -y1, -t, y1))
    keep = me if top is None else top
    for t in [c for c in ly.top_cells() if c.cell_index() != keep.cell_index()]:
        ly.prune_cell(t.cell_index(), -1)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    tmp = out_gds.with_suffix(".tmp.gds")
    ly.write(str(tmp))
    common.publish(tmp, out_gds)
    return top_name


def count(lyrdb):
    """(total, {rule: count}) from a KLayout report database."""
    import klayout.rdb as rdb
    r = rdb.ReportDatabase("")
    r.load(str(lyrdb))
    by_rule = {c.name(): c.num_items() for c in r.each_category() if c.num_items()}
    return sum(by_rule.values()), by_rule


def run(gds, topcell, run_dir):
    """The kit's run_drc.py on one GDS/top cell into run_dir: (total, {rule: count})."""
    k = common.kit()
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    deck = k / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    log = run_dir / "run_drc.log"
    common.run([common.python_exe(), deck, f"--path={gds}", f"--topcell={topcell}",
                f"--run_dir={run_dir}", "--no_density", "--mp=1", "--density_thr=1"],
               log=log, check=False)
    dbs = sorted(run_dir.glob("*_full.lyrdb"))
    if not dbs:
        raise common.FlowError(f"run_drc.py wrote no lyrdb for {topcell} (log: {log})")
    return count(dbs[0])


NW_B1 = 1800      # nm, NW.b1: NWell space, different net
NW_B1_RULE = "NW.b1.nets"
NW_MERGED_RULE = "NW.b1.merged"
# one merged NWell shape: its Region, the net ids of its ties, and whether it
# holds a 1.2 V / a 3.3 V PMOS gate
Well = namedtuple("Well", "region tie_nets lv_pmos hv_pmos")


def nwells(gds, topcell):
    """Every NWell of a layout (one merged shape each) and what it holds, from one
    net extraction shared by NW.b1.nets and NW.b1.merged: a list of Well.
    Nets are traced through source/drain Activ (Activ not under GatPoly), Cont,
    Metal1-5 and Via1-4, and not through the NWell itself, so the ties of one
    well keep their own nets.  A tie is N+ Activ (outside pSD) in NWell with a
    contact on its net; a PMOS gate is Activ in pSD under GatPoly, sg13_hv_pmos
    inside ThickGateOx, sg13_lv_pmos outside it."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(topcell)
    if top is None:
        raise common.FlowError(f"{gds} has no cell {topcell}")
    top.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    mk = lambda name, ld: l2n.make_layer(ly.layer(*ld), name)
    nwell, activ, psd, poly, cont, tgo = (mk(n, l) for n, l in (
        ("nwell", L_NWELL), ("activ", L_ACTIV), ("psd", L_PSD), ("poly", L_POLY),
        ("cont", L_CONT), ("tgo", L_TGO)))
    metals = [mk(f"m{i}", l) for i, l in enumerate(L_METALS, 1)]
    vias = [mk(f"v{i}", l) for i, l in enumerate(L_VIAS, 1)]
    sd = activ - poly
    l2n.register(sd, "sd")
    ntap = (sd - psd) & nwell
    l2n.register(ntap, "ntap")
    for a in [nwell, sd, ntap, poly, cont] + metals + vias:
        l2n.connect(a)
    for a, b in [(sd, ntap), (sd, cont), (poly, cont), (cont, metals[0])]:
        l2n.connect(a, b)
    for i, v in enumerate(vias):
        l2n.connect(metals[i], v)
        l2n.connect(v, metals[i + 1])
    l2n.extract_netlist()
    pgate = activ & psd & poly
    lv_pmos, hv_pmos = pgate - tgo, pgate & tgo
    circuit = next(l2n.netlist().each_circuit_top_down())
    wells, ties = [], []
    for n in circuit.each_net():
        w = l2n.shapes_of_net(n, nwell, True)
        if not w.is_empty():
            wells.append(w.merged())
        t = l2n.shapes_of_net(n, ntap, True)
        if not t.is_empty() and not l2n.shapes_of_net(n, cont, True).is_empty():
            ties.append((n.cluster_id, t))
    return [Well(w, {c for c, t in ties if not w.interacting(t).is_empty()},
                 not w.interacting(lv_pmos).is_empty(), not w.interacting(hv_pmos).is_empty())
            for w in wells]


def nwell_b1(wells):
    """NW.b1.nets: violating edge pairs between NWells of different nets (wells
    joined through their ties and the nets above; a well without ties is a net
    of its own) closer than NW.b1."""
    import itertools
    import klayout.db as db
    parent = list(range(len(wells)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    first = {}
    for i, w in enumerate(wells):
        for c in w.tie_nets:
            parent[root(i)] = root(first.setdefault(c, i))
    nets = {}
    for i, w in enumerate(wells):
        nets.setdefault(root(i), db.Region()).insert(w.region)
    return sum(a.separation_check(b, NW_B1).count()
               for a, b in itertools.combinations(nets.values(), 2))


def nwell_merged(wells):
    """NW.b1.merged: (wells holding ties of two or more nets, wells holding both
    a 1.2 V and a 3.3 V PMOS) -- NWells drawn touching, which are one shape."""
    return (sum(len(w.tie_nets) > 1 for w in wells),
            sum(w.lv_pmos and w.hv_pmos for w in wells))


def nwell_rules(gds, topcell):
    """The NWell checks added to the kit decks: {rule: count}, nonzero counts only."""
    wells = nwells(gds, topcell)
    found = {NW_B1_RULE: nwell_b1(wells), NW_MERGED_RULE: sum(nwell_merged(wells))}
    return {r: n for r, n in found.items() if n}


def check_gds(gds, topcell, run_dir):
    """Kit decks plus NW.b1.nets and NW.b1.merged on one GDS: (total, {rule: count})."""
    total, by_rule = run(gds, topcell, run_dir)
    extra = nwell_rules(gds, topcell)
    by_rule.update(extra)
    return total + sum(extra.values()), by_rule


def check_context(cell, name, gds, base):
    """Build one context under base/name and DRC it: (total, {rule: count})."""
    d = Path(base) / name
    top = build_context(name, cell, gds, d / f"{name}.gds")
    return check_gds(d / f"{name}.gds", top, d / "run")


def check(cell, gds, base, names=CONTEXTS):
    """All contexts, at most PARALLEL at once: {name: (total, by_rule)}."""
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futs = {n: pool.submit(check_context, cell, n, gds, base) for n in names}
        return {n: f.result() for n, f in futs.items()}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--context", action="append", type=check_context_name)
    ap.add_argument("--gds")
    ap.add_argument("--run-dir")
    a = ap.parse_args()
    for c in a.cells:
        common.check_cell(c)
    if a.gds and len(a.cells) > 1:
        raise common.FlowError("--gds takes one cell")
    common.kit()
    bad = 0
    for c in a.cells:
        gds = Path(a.gds) if a.gds else common.BUILD / "gds" / f"{c}.gds"
        if not gds.is_file():
            raise common.FlowError(f"missing layout {gds} (run flow/layout.py {c})")
        base = Path(a.run_dir) if a.run_dir else common.BUILD / "drc" / c
        res = check(c, gds, base, a.context or CONTEXTS)
        for n, (total, by_rule) in res.items():
            rules = " ".join(f"{r}={v}" for r, v in sorted(by_rule.items()))
            print(f"{c} {n}: {total} violation(s){' ' + rules if rules else ''}")
            bad += total > 0
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(common.main_guard(main) or 0)
