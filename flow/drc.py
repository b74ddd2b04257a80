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

Batches.  The deck costs about 8 s per run whatever the layout, so every
placement of one check (each a copy of a cell in one context, any number of
cells, clean or damaged) goes into one layout and one run (check_batch): each
placement's context layout, with its own copy of every cell it uses (so a
marker inside a cell has one placement), side by side REGION_GAP apart, more
than twice the longest reach of any rule on the layers the cells and the kit
rows draw (LU.a / LU.b: 20 um from a device to its nearest tie; another
placement's ties must not stand in).  Each marker is mapped back by location
(through the report's instance references) to the one placement whose area
holds it; a marker in none is an error.  Kit cells are placed by reference
from the kit's GDS (nothing is copied into the sources); the batch layout is
written under the run folder (build/drc/ for `make drc`).  One line per cell
and context; exit 1 when any count is above zero.

Two NWell rules are checked here in addition to the kit's decks (check_gds and
check_batch, so in every context and in the block's DRC), both from one net
extraction in which nets are traced through Activ *minus GatPoly*
(source/drain), Cont, Metal1-5 and Via1-4, and not through the NWell (nwells()):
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
import json
import sys
from collections import Counter, namedtuple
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
BATCH_TOP = "drc_batch"
# the kit rules with the longest reach on the layers our cells and the kit rows
# draw: latch-up, the largest distance from a device to its tie
REACH_RULES = ("LU_a", "LU_b")

# one layout copy in one context: `name` is how it is reported (a cell, or a
# damaged copy), `cell` the cell inside `gds`
Placement = namedtuple("Placement", "name cell gds context")


def kit_gds():
    return common.kit() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"


def kit_rules():
    """The kit deck's rule table (um): {rule: value}."""
    path = common.kit() / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    return json.loads(path.read_text())["drc_rules"]


def region_gap_um():
    """Space between the placements of a batch: twice the longest rule reach."""
    rules = kit_rules()
    return 2 * max(float(rules[r]) for r in REACH_RULES)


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


def context_layout(name, cell, gds):
    """The context layout `name` of `cell` (from `gds`) in a Layout of its own,
    holding only the cells it uses: (layout, its top cell)."""
    import klayout.db as db
    check_context_name(name)
    ly = db.Layout()
    ly.read(str(kit_gds()))
    ly.read(str(gds))
    me = ly.cell(cell)
    if me is None:
        raise common.FlowError(f"{gds} has no cell {cell}")
    W, H = width(ly, me)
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
    return ly, keep


def build_batch(placements, out_gds):
    """Write every placement's context layout into one GDS (top cell BATCH_TOP),
    left to right, region_gap_um() apart, each with its own renamed copy of
    every cell it uses.  Returns [(placement, its area in um)] in order."""
    import klayout.db as db
    keys = [(p.name, p.context) for p in placements]
    if len(set(keys)) != len(keys):
        raise common.FlowError(f"a DRC batch names a copy and context twice: {keys}")
    gap = region_gap_um()
    batch = db.Layout()
    top, x, areas = None, 0.0, []
    for i, p in enumerate(placements):
        ly, ctx = context_layout(p.context, p.cell, p.gds)
        if top is None:
            batch.dbu = ly.dbu
            top = batch.create_cell(BATCH_TOP)
        for c in ly.each_cell():
            c.name = f"p{i}_{c.name}"
        holder = batch.create_cell(ctx.name)
        holder.copy_tree(ctx)
        box = holder.dbbox()
        # whole micrometres: every copy keeps its grid
        dx = -(-(x - box.left) // 1)
        top.insert(db.DCellInstArray(holder.cell_index(), db.DTrans(dx, 0)))
        areas.append((p, box.moved(dx, 0)))
        x = box.right + dx + gap
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    tmp = out_gds.with_suffix(".tmp.gds")
    batch.write(str(tmp))
    common.publish(tmp, out_gds)
    return areas


def _value_box(value):
    """Bounding box (um) of one report item value; None for a value without geometry."""
    for kind, get in (("box", "box"), ("polygon", "polygon"), ("edge", "edge"),
                      ("edge_pair", "edge_pair"), ("path", "path"), ("text", "text")):
        if getattr(value, f"is_{kind}")():
            return getattr(value, get)().bbox()
    return None


def report_markers(lyrdb):
    """Every item of a KLayout report database: [(rule, [box in the top cell's
    um, one per instance path the report gives its cell])]."""
    import klayout.db as db
    import klayout.rdb as rdb
    r = rdb.ReportDatabase("")
    r.load(str(lyrdb))

    def to_top(cell_id):
        refs = list(r.cell_by_id(cell_id).each_reference())
        if not refs:
            return [db.DCplxTrans()]
        return [t * ref.trans for ref in refs for t in to_top(ref.parent_cell_id)]

    found = []
    for item in r.each_item():
        box = db.DBox()
        for v in item.each_value():
            b = _value_box(v)
            if b is not None:
                box += b
        rule = r.category_by_id(item.category_id()).name()
        found.append((rule, [] if box.empty() else [t * box for t in to_top(item.cell_id())]))
    return found


def tally(markers):
    """(total, {rule: count}) of [(rule, boxes)]."""
    by_rule = dict(Counter(rule for rule, _ in markers))
    return sum(by_rule.values()), by_rule


def kit_run(gds, topcell, run_dir):
    """The kit's run_drc.py on one GDS/top cell into run_dir: its markers
    (report_markers of the full lyrdb) and the lyrdb."""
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
    return report_markers(dbs[0]), dbs[0]


def run(gds, topcell, run_dir):
    """The kit's run_drc.py on one GDS/top cell into run_dir: (total, {rule: count})."""
    return tally(kit_run(gds, topcell, run_dir)[0])


NW_B1 = 1800      # nm, NW.b1: NWell space, different net
NW_B1_RULE = "NW.b1.nets"
NW_MERGED_RULE = "NW.b1.merged"
# one merged NWell shape: its Region, the net ids of its ties, and whether it
# holds a 1.2 V / a 3.3 V PMOS gate
Well = namedtuple("Well", "region tie_nets lv_pmos hv_pmos")


def nwells(gds, topcell):
    """Every NWell of a layout (one merged shape each) and what it holds, from one
    net extraction shared by NW.b1.nets and NW.b1.merged: (a list of Well, the
    layout's dbu in um).  Nets are traced through source/drain Activ (Activ not
    under GatPoly), Cont, Metal1-5 and Via1-4, and not through the NWell itself,
    so the ties of one well keep their own nets.  A tie is N+ Activ (outside
    pSD) in NWell with a contact on its net; a PMOS gate is Activ in pSD under
    GatPoly, sg13_hv_pmos inside ThickGateOx, sg13_lv_pmos outside it."""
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
            for w in wells], ly.dbu


def nwell_b1(wells):
    """NW.b1.nets: the boxes (dbu) of the violating edge pairs between NWells of
    different nets (wells joined through their ties and the nets above; a well
    without ties is a net of its own) closer than NW.b1."""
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
    nets = list(nets.values())
    # two nets closer than NW.b1 have boxes closer than NW.b1: only those pairs are checked
    reach = [n.bbox().enlarged(NW_B1, NW_B1) for n in nets]
    return [ep.bbox() for i, j in itertools.combinations(range(len(nets)), 2)
            if reach[i].touches(nets[j].bbox())
            for ep in nets[i].separation_check(nets[j], NW_B1).each()]


def nwell_merged(wells):
    """NW.b1.merged: (boxes (dbu) of the wells holding ties of two or more nets,
    boxes of the wells holding both a 1.2 V and a 3.3 V PMOS) -- NWells drawn
    touching, which are one shape."""
    return ([w.region.bbox() for w in wells if len(w.tie_nets) > 1],
            [w.region.bbox() for w in wells if w.lv_pmos and w.hv_pmos])


def nwell_markers(gds, topcell):
    """The NWell checks added to the kit decks: [(rule, [box um])], one per marker."""
    wells, dbu = nwells(gds, topcell)
    ties, pmos = nwell_merged(wells)
    return [(rule, [b.to_dtype(dbu)]) for rule, boxes in
            ((NW_B1_RULE, nwell_b1(wells)), (NW_MERGED_RULE, ties + pmos)) for b in boxes]


def nwell_rules(gds, topcell):
    """The NWell checks added to the kit decks: {rule: count}, nonzero counts only."""
    return tally(nwell_markers(gds, topcell))[1]


def check_gds(gds, topcell, run_dir):
    """Kit decks plus NW.b1.nets and NW.b1.merged on one GDS: (total, {rule: count})."""
    return tally(kit_run(gds, topcell, run_dir)[0] + nwell_markers(gds, topcell))


def check_batch(placements, run_dir):
    """Kit decks plus NW.b1.nets and NW.b1.merged on every placement, in one run
    (build_batch under run_dir): {(name, context): (total, {rule: count})} for
    every placement, each marker counted in the placement whose area holds it."""
    run_dir = Path(run_dir)
    gds = run_dir / "batch.gds"
    areas = build_batch(placements, gds)
    markers, lyrdb = kit_run(gds, BATCH_TOP, run_dir / "run")
    markers += nwell_markers(gds, BATCH_TOP)
    # each area with half the gap around it: the areas tile the row, no marker is near two
    quarter = region_gap_um() / 4
    grown = [(p, a.enlarged(quarter, quarter)) for p, a in areas]
    found = {(p.name, p.context): [] for p, _ in areas}
    for rule, boxes in markers:
        homes = {(p.name, p.context) for b in boxes for p, a in grown if a.contains(b.center())}
        if not homes:
            where = " ".join(str(b) for b in boxes) or "no geometry"
            raise common.FlowError(f"DRC marker {rule} at {where} lies in no placement of the batch "
                                   f"{gds} (lyrdb: {lyrdb})")
        for key in homes:
            found[key].append((rule, boxes))
    return {key: tally(m) for key, m in found.items()}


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
    gds = {c: Path(a.gds) if a.gds else common.BUILD / "gds" / f"{c}.gds" for c in a.cells}
    for c, g in gds.items():
        if not g.is_file():
            raise common.FlowError(f"missing layout {g} (run flow/layout.py {c})")
    res = check_batch([Placement(c, c, gds[c], n) for c in a.cells for n in a.context or CONTEXTS],
                      Path(a.run_dir) if a.run_dir else common.BUILD / "drc")
    bad = 0
    for (c, n), (total, by_rule) in res.items():
        rules = " ".join(f"{r}={v}" for r, v in sorted(by_rule.items()))
        print(f"{c} {n}: {total} violation(s){' ' + rules if rules else ''}")
        bad += total > 0
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(common.main_guard(main) or 0)
