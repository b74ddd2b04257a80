"""Simulation gates: the Magic-extracted netlist (build/pex/CELL.spice) of every
cell at typ, slow and fast, as the build simulated it at the bench point
(build/char/CORNER.bench.json, flow/char.py), follows the Verilog view
(views/coshift.v, specify delays applied) on the bench pulse: full swing at every
sample, every output change matched; its figures are all present and agree with
the committed Liberty at the bench point; damaged copies (tests/cases/sim_damage.py;
damaged netlists through flow/bench.py against the Liberty) are caught; the
committed report and unmet rows agree with the build's (build/reports) and with
the Liberty (flow/report.py)."""
import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import bench
import char
import verilog_model
import common
import report
from common import FlowError

CELL = "lsup_cm_x1"     # the cell the damaged copies are made of
TYP, SLOW, FAST = "typ_1p20V_3p30V_25C", "slow_1p08V_3p00V_125C", "fast_1p32V_3p60V_m40C"
VERILOG_CORNER = TYP          # flow/verilog.py takes the specify delays from the typ Liberty
PEX = common.BUILD / "pex"
VERILOG_VIEW = common.VIEWS / "coshift.v"
_spec = importlib.util.spec_from_file_location("sim_damage", common.ROOT / "tests" / "cases" / "sim_damage.py")
damage = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(damage)


def extracted(cell):
    common.kit()
    common.check_cell(cell)
    path = PEX / f"{cell}.spice"
    assert path.is_file(), f"missing extracted netlist {path} (made by flow/pex.py)"
    return path


def liberty(corner):
    return common.VIEWS / f"coshift_{corner}.lib"


# every figure of a bench result (flow/bench.measure, flow/char.py's bench JSON)
FIGURES = [k for k in report.UNITS if not k.endswith("_cycle")]
RESULT_KEYS = ("vout", "missing", "samples", "crossings")


def char_bench(corner, path=None):
    """{cell: bench result} from build/char/<corner>.bench.json (flow/char.py, one
    instance of each cell on the bench pulse beside its settled edges at the bench
    point).  One-line FlowError naming the file when it is missing, unreadable, of
    another corner, or its cells are not the run's (common.cells())."""
    path = Path(path) if path else char.bench_path(char.default_run_dir(corner), corner)
    if not path.is_file():
        raise FlowError(f"missing {path} (made by make lib: flow/char.py --corner {corner})")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as e:
        raise FlowError(f"unreadable {path}: {e}") from None
    if not isinstance(data, dict) or not isinstance(data.get("cells"), dict) \
            or not all(isinstance(r, dict) for r in data["cells"].values()):
        raise FlowError(f"{path}: not a table of cells {{'corner': ..., 'cells': {{CELL: {{...}}}}}}")
    if data.get("corner") != corner:
        raise FlowError(f"{path}: corner {data.get('corner')!r}, not {corner}")
    want, got = set(common.cells()), set(data["cells"])
    if want != got:
        raise FlowError(f"{path}: cells {' '.join(sorted(want - got)) or '-'} missing, "
                        f"{' '.join(sorted(got - want)) or '-'} not in the run (cells/: {' '.join(sorted(want))})")
    return {cell: dict(r, samples=[tuple(s) for s in r.get("samples") or []]) for cell, r in data["cells"].items()}


def problems(result, corner, model, cell=CELL):
    """One-line problems of a bench result of `cell` at `corner`: every figure
    present; against the Verilog view's run `model` (levels, every output change,
    and at the view's corner the delays); against the committed Liberty's figures
    at the bench point."""
    absent = [k for k in RESULT_KEYS if result.get(k) is None]
    if absent:
        return [f"not in the result: {', '.join(absent)}"]
    absent = [k for k in FIGURES if result.get(k) is None and k not in result["missing"]]
    result = dict(result, missing=list(result["missing"]) + absent)
    bad = verilog_model.check(result, model, report.AGREE["s"] if corner == VERILOG_CORNER else None)
    if not result["missing"]:
        bad += report.liberty_problems(cell, corner, result, liberty(corner))
    return bad


def model_of(verilog, cell, run_dir):
    """The Verilog model of `cell` on the bench's pulse (its pins from the definition)."""
    inp, out = bench.shifter(bench.celldef.load(cell))
    return verilog_model.model_run(verilog, cell, run_dir, inp, out)


def follows_model(run_dir, corner):
    """Every cell of the build's bench JSON at `corner`: the bench check, each
    cell's model run in its own folder."""
    cells = common.cells()
    assert cells, "no cells under cells/"
    results = char_bench(corner)
    for cell in cells:
        bad = problems(results[cell], corner, model_of(VERILOG_VIEW, cell, Path(run_dir) / cell), cell)
        assert not bad, f"{cell} at {corner}: {bad[0]}" + (f" (+{len(bad) - 1} more)" if len(bad) > 1 else "")


def gate_sim_typ(run_dir):
    follows_model(run_dir, TYP)


def gate_sim_slow(run_dir):
    follows_model(run_dir, SLOW)


def gate_sim_fast(run_dir):
    follows_model(run_dir, FAST)


SWING_STEP_V = 0.001   # a level 1 mV past the 10 %-of-rail limit
WINDOW_STEP_S = 1e-12  # a crossing 1 ps (the model's step) inside its window


def swing_probes(result):
    """{name: (result copy, must fail)}: one high and one low sample of `result`
    set exactly at the full-swing limit (90 % / 10 % of VDDH: passes) and 1 mV
    past it (fails), for each rail."""
    vh = result["vout"]
    out = {}
    for rail, want, limit, past in (("high", "1", 0.9 * vh, -SWING_STEP_V), ("low", "0", 0.1 * vh, SWING_STEP_V)):
        i = next(k for k, (_, _, vx) in enumerate(result["samples"])
                 if vx is not None and (vx >= 0.9 * vh) == (want == "1") and (vx <= 0.1 * vh) == (want == "0"))
        for tag, v, must_fail in (("at_limit", limit, False), ("past_limit", limit + past, True)):
            samples = list(result["samples"])
            t, a, _ = samples[i]
            samples[i] = (t, a, v)
            out[f"{rail}_{tag}"] = (dict(result, samples=samples), must_fail)
    return out


def crossing_probes(result):
    """{name: (result copy, must fail)}: the netlist's pulse crossings one fewer
    (the last), two more (a 1 ns glitch after the first), the first one's value
    flipped, the first two exchanged in order, the first moved to the next input
    edge (another window: fails) and to 1 ps before it (its window's end: passes)."""
    cr = [tuple(c) for c in result["crossings"]]
    (t0, v0), (t1, v1) = cr[0], cr[1]
    flip = {"0": "1", "1": "0"}
    t_next = next(t for t, _ in verilog_model.input_events() if t > t0)
    copies = {
        "crossing_removed": (cr[:-1], True),
        "glitch_added": (cr[:1] + [(t0 + 0.5e-9, flip[v0]), (t0 + 1.5e-9, v0)] + cr[1:], True),
        "value_flipped": ([(t0, flip[v0])] + cr[1:], True),
        "order_swapped": ([(t0, v1), (t1, v0)] + cr[2:], True),
        "next_window": ([(t_next, v0)] + cr[1:], True),
        "window_end": ([(t_next - WINDOW_STEP_S, v0)] + cr[1:], False),
    }
    return {name: (dict(result, crossings=c), must_fail) for name, (c, must_fail) in copies.items()}


def gate_sim_damaged_copies_fail(run_dir):
    """Each damaged copy must fail the check that the real cell (the build's bench
    JSON at typ) passes, on the figure it damages.  Netlists, each through
    bench.measure: a swapped input and inner node, swapped supplies, 2x the delay,
    2x the VDDH energy.  Models: inverted; the wrong level for 1 ns after every
    input edge; specify delays 1.5x the 1 % model tolerance off either way (and
    10 %) fail, 0.5x passes.  Results: an output level 1 mV past 10 % of either
    rail fails, at the limit passes; the pulse crossings one fewer, two more, a
    value flipped, two exchanged, one in the next window fail, one 1 ps before the
    window's end passes; each figure, the crossings, the samples absent fail."""
    run_dir = Path(run_dir)
    pex = extracted(CELL)
    real = char_bench(TYP)[CELL]
    model = model_of(VERILOG_VIEW, CELL, run_dir / "model")
    bad = problems(real, TYP, model)
    assert not bad, f"real {CELL} fails the check, so the damaged copies prove nothing: {bad[0]}"
    cases = run_dir / "cases"
    cases.mkdir()
    rel = report.AGREE["s"][0]
    # (name, how the netlist is damaged, the word a problem must carry)
    netlists = (
        ("input_inner_swap", lambda d: damage.input_inner_swap(pex, d, CELL), "output "),
        ("supplies_swap", lambda d: damage.supplies_swap(pex, d, CELL), ""),
        ("delay_doubled", lambda d: damage.input_delayed(pex, d, CELL, real["delay_rise"]), "delay"),
        ("vddh_energy_doubled", lambda d: damage.vddh_doubled(pex, d, CELL), "energy from VDDH"),
    )
    for name, make, expect in netlists:
        dst = cases / f"{name}.spice"
        what = make(dst)
        bad = problems(bench.measure_cell(CELL, TYP, run_dir / name, netlist=dst), TYP, model)
        assert any(expect in b for b in bad), \
            f"damaged copy {name} ({what}) is not caught on '{expect}': {bad[:2]}"
    # Verilog model copies, judged against the real cell's bench result: (name, how,
    # the word a problem must carry, or None when the copy must pass)
    models = [("model_inverted", lambda d: damage.model_inverted(VERILOG_VIEW, d, CELL), "model says"),
              ("model_glitch", lambda d: damage.model_glitch(VERILOG_VIEW, d, CELL), "output changes")]
    for k in (10.0, 1.5, -1.5, 0.5, -0.5):
        f = 1 + (0.1 if k == 10.0 else k * rel)
        models.append((f"specify_x{f:.4f}", lambda d, f=f: damage.specify_scaled(VERILOG_VIEW, d, CELL, f),
                       "model delay" if abs(k) > 1 else None))
    models.append(("specify_x0.9", lambda d: damage.specify_scaled(VERILOG_VIEW, d, CELL, 0.9), "model delay"))
    for name, make, expect in models:
        dst = cases / f"{name}.v"
        what = make(dst)
        bad = verilog_model.check(real, model_of(dst, CELL, run_dir / name), report.AGREE["s"])
        if expect is None:
            assert not bad, f"model copy {name} ({what}) is within tolerance but fails: {bad[0]}"
        else:
            assert any(expect in b for b in bad), \
                f"damaged model {name} ({what}) is not caught on '{expect}': {bad[:2]}"
    for name, (result, must_fail) in {**swing_probes(real), **crossing_probes(real)}.items():
        bad = verilog_model.check(result, model)
        assert bool(bad) == must_fail, f"result copy {name}: check says {bad[:1] or 'fine'}"
    for key in FIGURES + list(RESULT_KEYS):
        bad = problems({k: v for k, v in real.items() if k != key}, TYP, model)
        assert any(key in b for b in bad), f"result without {key} is not caught: {bad[:1] or 'fine'}"


def _moved(res, where, key, factor):
    """A copy of report.measure_all()'s result with one figure scaled: where is
    ('bench', (name, corner)) or ('est', (cell, corner))."""
    out = dict(res, **{where[0]: {k: dict(v) for k, v in res[where[0]].items()}})
    out[where[0]][where[1]][key] *= factor
    return out


def _mc_flipped(res, name, seed):
    """A copy with one Monte-Carlo sample's verdict flipped (the failure count moves by one)."""
    s = list(res["mc"][name][seed - 1])
    s[1] = not s[1]
    return dict(res, mc=dict(res["mc"], **{name: res["mc"][name][:seed - 1] + [tuple(s)] + res["mc"][name][seed:]}))


def _vddl_moved(res, name, steps):
    v = dict(res["vddl"][name])
    v["value"] = round(v["value"] + steps * report.VDDL_GRID_V, 6)
    return dict(res, vddl=dict(res["vddl"], **{name: v}))


def gate_sim_report_fresh(run_dir):
    """The build's reports (build/reports: make report, from the fresh Liberty, the kit
    fixture and one lowest-VDDL, Monte-Carlo and estimate run) are what their data
    renders and hold the fresh Liberty's and the fixture's figures exactly; every
    table of reports/CELL.md (every cell), reports/README.md and the cells' rows of
    tests/unmet.tsv match them within report.FRESH; each floor of FRESH and AGREE
    lies below 1 % of the smallest figure of its kind.  No simulation: the probes
    move the build's data.  Just past: every bench figure of both columns and every
    estimate moved 1.5x its tolerance either way, a lowest VDDL one grid step (10 mV)
    up and down, a Monte-Carlo failure count one up and one down, the Monte-Carlo
    rise delays 1.5x, a missing and a stale unmet row: each caught; 0.5x is not."""
    cells = common.cells()
    res, built, fresh, built_rows = report.read_built()
    assert set(cells) <= set(built), f"build/reports holds {' '.join(built)}, not {' '.join(cells)} (make report)"
    bad = report.built_problems(res, built, fresh, built_rows)
    assert not bad, f"build/reports: {bad[0]}" + (f" (+{len(bad) - 1} more)" if len(bad) > 1 else "")
    # reports/README.md ranks the whole library: compared when the build made every cell's
    # report (a test stage over some cells builds only theirs; the stage over the rest compares it)
    ranked = sorted(built) if sorted(built) == common.library_cells() else None
    committed = report.committed_texts(cells)
    missing = [k for k, t in committed.items() if not t and (k != "README" or ranked)]
    assert not missing, f"missing committed reports: {' '.join(missing)} (make publishes build/reports)"
    bad = report.published_problems(res, cells, committed, report.read_unmet()[1], ranked)
    assert not bad, f"reports / tests/unmet.tsv stale: {bad[0]}" + (f" (+{len(bad) - 1} more)" if len(bad) > 1 else "")
    for name, tols in (("FRESH", report.FRESH), ("AGREE", report.AGREE)):
        for unit in ("s", "J", "A"):
            smallest = min(abs(r[k]) for r in res["bench"].values() for k, u in report.UNITS.items() if u == unit)
            assert tols[unit][1] < 0.01 * smallest, \
                f"{name} floor {tols[unit][1]:g} {unit} is not below 1 % of the smallest figure {smallest:g} {unit}"
    rows = report.cell_rows(built_rows, cells)

    def caught(moved):
        # the unmet rows that follow from the moved figures: a move within tolerance
        # may rightly flip a borderline row (the row probes below test the rows)
        moved_rows = [r for c in cells for r in report.unmet_rows(c, moved)]
        bad = [p for c in cells for p in report.compare(c, moved, fresh[c], moved_rows)]
        if ranked:
            bad += report.compare_text("README.md", fresh["README"], report.ranking(moved, ranked))
        return bool(bad)
    assert not caught(res), "fresh reports disagree with themselves"
    probes = []        # (what, moved result, must fail)
    for cell in cells:
        for corner in report.CORNERS:
            for key, unit in report.UNITS.items():
                for k in (1.5, -1.5, 0.5, -0.5):
                    for name in (cell, res["subjects"][cell].cdef.kit_cell["name"]):
                        probes.append((f"{key} of {name} at {corner} x(1{k * report.FRESH[unit][0]:+g})",
                                       _moved(res, ("bench", (name, corner)), key, 1 + k * report.FRESH[unit][0]),
                                       abs(k) > 1))
            for key in ("e_dyn_vddl", "e_dyn_vddh", "e_sc_vddl", "e_sc_vddh"):
                if res["est"][(cell, corner)][key] == 0:
                    continue                  # no pair on that supply: nothing to move
                for k in (1.5, -1.5, 0.5, -0.5):
                    probes.append((f"estimate {key} of {cell} at {corner} {k:+g}x",
                                   _moved(res, ("est", (cell, corner)), key, 1 + k * report.FRESH["J"][0]),
                                   abs(k) > 1))
    for name in res["subjects"]:
        if res["vddl"][name]["value"] is not None:
            probes += [(f"lowest VDDL of {name} {s:+d} grid step", _vddl_moved(res, name, s), True) for s in (1, -1)]
        passing = [s[0] for s in res["mc"][name] if s[1]]
        fails = [s[0] for s in res["mc"][name] if not s[1]]
        if passing:
            probes.append((f"Monte-Carlo failures of {name} one more", _mc_flipped(res, name, passing[-1]), True))
            for k in (1.5, -1.5, 0.5, -0.5):
                # every sample's rise delay, so that mean, deviation and largest move alike
                f = 1 + k * report.FRESH["s"][0]
                scaled = [(s[0], s[1], s[2] * f if s[2] is not None else None) + tuple(s[3:])
                          for s in res["mc"][name]]
                probes.append((f"Monte-Carlo rise delays of {name} {k:+g}x", dict(res, mc=dict(res["mc"], **{name: scaled})),
                               abs(k) > 1))
        if fails:
            probes.append((f"Monte-Carlo failures of {name} one fewer", _mc_flipped(res, name, fails[-1]), True))
    assert any("one fewer" in p[0] for p in probes) or all(
        not any(not s[1] for s in res["mc"][n]) for n in res["subjects"]), "no Monte-Carlo probe one fewer"
    for what, moved, must_fail in probes:
        got = caught(moved)
        assert got == must_fail, f"{what}: compare says {'caught' if got else 'fine'}"
    if rows:
        assert any(report.compare(c, res, fresh[c], rows[1:]) for c in cells), \
            "report check misses a deleted tests/unmet.tsv row"
    want = {(r[0], r[3]) for r in rows}
    cell = cells[0]
    labels = report.labels(cell)
    extra = next([labels[k], "<= 0 s", "1 s", f"{cell}/{c}"] for c in report.CORNERS
                 for k in report.UNMET_KEYS if (labels[k], f"{cell}/{c}") not in want)
    assert report.compare(cell, res, fresh[cell], rows + [extra]), "report check misses a stale tests/unmet.tsv row"


def gate_sim_report_matches_liberty(run_dir):
    """Every figure of each cell in reports/CELL.md (delays, energy per supply per edge,
    static currents) agrees with the committed Liberty (views/) at the bench point within
    report.AGREE (static currents 3 %) at every corner: the committed report and the
    committed Liberty belong together (the build takes the report's figures from the
    fresh Liberty).  Each figure moved 1.5x its tolerance either way must fail, 0.5x
    must pass."""
    common.kit()
    for cell in common.cells():
        path = report.REPORTS / f"{cell}.md"
        assert path.is_file(), f"missing committed report {path}"
        figures, _, bad = report.read_report(cell, path.read_text())
        assert not bad, f"{path.name}: {bad[0]}"
        for corner in report.CORNERS:
            bad = report.liberty_problems(cell, corner, figures[(cell, corner)], liberty(corner))
            assert not bad, bad[0]
        corner = next(iter(report.CORNERS))
        ours = figures[(cell, corner)]
        for key in (k for k in report.UNITS if not k.endswith("_cycle")):
            rel = report.AGREE[report.UNITS[key]][0]
            for k, must_fail in ((1.5, True), (-1.5, True), (0.5, False), (-0.5, False)):
                moved = dict(ours, **{key: ours[key] * (1 + k * rel)})
                caught = bool(report.liberty_problems(cell, corner, moved, liberty(corner)))
                assert caught == must_fail, \
                    f"{cell}: {key} moved by {k:+g}x the tolerance {rel:g}: the Liberty check says " \
                    f"{'caught' if caught else 'fine'}"


def gate_sim_bad_input(run_dir):
    """bench.py / report.py on a missing netlist, an unknown cell and a netlist
    ngspice rejects: one line naming the bad thing, exit 2.  The build's bench JSON
    (char_bench) missing, not JSON, without its cells table, of another corner, one
    cell short and one extra: one line naming the file (and the fault); with the
    run's cells exactly it is read."""
    common.kit()
    bad_net = common.ROOT / "tests" / "cases" / "bad_netlist.spice"
    missing = Path(run_dir) / "no_such_netlist.spice"
    for args, name in (
            (["bench.py", CELL, "--netlist", str(missing)], str(missing)),
            (["bench.py", CELL, "--netlist", str(bad_net)], bad_net.stem),
            (["bench.py", "no_such_cell"], "no_such_cell"),
            (["report.py", "no_such_cell"], "no_such_cell"),
            (["netlist.py", "no_such_cell"], "no_such_cell")):
        p = subprocess.run([sys.executable, str(common.ROOT / "flow" / args[0])] + args[1:],
                           capture_output=True, text=True, cwd=run_dir, stdin=subprocess.DEVNULL)
        lines = [ln for ln in (p.stdout + p.stderr).splitlines() if ln.strip()]
        assert p.returncode == 2, f"{' '.join(args)}: exit {p.returncode}, not 2"
        assert len(lines) == 1 and lines[0].startswith("error:") and name in lines[0], \
            f"{' '.join(args)}: not one error line naming {name}: {lines[:3]}"
    cells = common.cells()
    table = lambda corner, names: json.dumps({"corner": corner, "cells": {c: {} for c in names}})  # noqa: E731
    for name, text, word in (
            ("missing", None, "missing"),
            ("not_json", '{"corner": ', "unreadable"),
            ("no_cells", json.dumps({"corner": TYP}), "not a table of cells"),
            ("other_corner", table(SLOW, cells), SLOW),
            ("cell_short", table(TYP, cells[1:]), cells[0]),
            ("cell_extra", table(TYP, cells + ["no_such_cell"]), "no_such_cell")):
        path = Path(run_dir) / f"{name}.bench.json"
        if text is not None:
            path.write_text(text)
        try:
            char_bench(TYP, path)
        except FlowError as e:
            assert "\n" not in str(e) and str(path) in str(e) and word in str(e), \
                f"bench JSON {name}: not one line naming {path} and '{word}': {e}"
        else:
            raise AssertionError(f"bench JSON {name} is read as good")
    path = Path(run_dir) / "exact.bench.json"
    path.write_text(table(TYP, cells))
    assert sorted(char_bench(TYP, path)) == cells, f"bench JSON with the run's cells not read: {path}"
