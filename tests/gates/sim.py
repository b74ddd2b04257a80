"""Simulation gates: the Magic-extracted netlist (build/pex/CELL.spice) at typ
and slow follows the Verilog view (views/coshift.v, specify delays applied) on
every input edge with full swing, and its bench figures agree with the committed
Liberty at the bench point (flow/bench.py against flow/char.py's tables: upper and
lower bounds on delay, energy per supply per edge and static current); damaged
copies (tests/cases/sim_damage.py) are caught; the committed report and unmet
rows agree with a fresh measurement and with the Liberty (flow/report.py)."""
import importlib.util
import subprocess
import sys
from pathlib import Path

import bench
import common
import report

CELL = "lsup_cm_x1"
TYP, SLOW = "typ_1p20V_3p30V_25C", "slow_1p08V_3p00V_125C"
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


def problems(netlist, corner, run_dir, verilog=VERILOG_VIEW, cell=CELL):
    """Bench check of one netlist at one corner: against the Verilog view (levels,
    and at the view's corner the delays of its output edges) and against the
    committed Liberty's figures at the bench point.  Returns (one-line problems,
    the bench result)."""
    r = bench.measure(netlist, cell, report.OUR_PINS, corner, Path(run_dir) / "sim")
    model = bench.model_run(verilog, cell, Path(run_dir) / "model")
    bad = bench.check(r, model, report.AGREE["s"] if corner == VERILOG_CORNER else None)
    if not r["missing"]:
        bad += report.liberty_problems(cell, corner, r, liberty(corner))
    return bad, r


def follows_model(run_dir, corner):
    bad, _ = problems(extracted(CELL), corner, run_dir)
    assert not bad, f"{CELL} at {corner}: {bad[0]}" + (f" (+{len(bad) - 1} more)" if len(bad) > 1 else "")


def gate_sim_typ(run_dir):
    follows_model(run_dir, TYP)


def gate_sim_slow(run_dir):
    follows_model(run_dir, SLOW)


SWING_STEP_V = 0.001   # a level 1 mV past the 10 %-of-rail limit


def swing_probes(result):
    """{name: (result copy, must fail)}: one high and one low sample of `result`
    set exactly at the full-swing limit (90 % / 10 % of VDDH: passes) and 1 mV
    past it (fails), for each rail."""
    vh = result["vddh"]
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


def gate_sim_damaged_copies_fail(run_dir):
    """Each damaged copy must fail the check that the real cell passes, on the
    figure it damages: a swapped input and inner node, swapped supplies, an
    inverted model, 2x the delay, 2x the VDDH energy; specify delays 1.5x the
    1 % model tolerance off either way (and 10 %) fail, 0.5x passes; an output
    level 1 mV past 10 % of either rail fails, at the limit passes."""
    run_dir = Path(run_dir)
    pex = extracted(CELL)
    bad, real = problems(pex, TYP, run_dir / "real")
    assert not bad, f"real {CELL} fails the check, so the damaged copies prove nothing: {bad[0]}"
    cases = run_dir / "cases"
    cases.mkdir()
    rel = report.AGREE["s"][0]
    # (name, how the netlist is damaged, the word a problem must carry)
    netlists = (
        ("input_inner_swap", lambda d: damage.input_inner_swap(pex, d, CELL), "X="),
        ("supplies_swap", lambda d: damage.supplies_swap(pex, d, CELL), ""),
        ("delay_doubled", lambda d: damage.input_delayed(pex, d, CELL, real["delay_rise"]), "delay"),
        ("vddh_energy_doubled", lambda d: damage.vddh_doubled(pex, d, CELL), "energy from VDDH"),
    )
    for name, make, expect in netlists:
        dst = cases / f"{name}.spice"
        what = make(dst)
        bad, _ = problems(dst, TYP, run_dir / name)
        assert any(expect in b for b in bad), \
            f"damaged copy {name} ({what}) is not caught on '{expect}': {bad[:2]}"
    # Verilog model copies, judged against the real cell's bench run: (name, how,
    # the word a problem must carry, or None when the copy must pass)
    models = [("model_inverted", lambda d: damage.model_inverted(VERILOG_VIEW, d, CELL), "model says")]
    for k in (10.0, 1.5, -1.5, 0.5, -0.5):
        f = 1 + (0.1 if k == 10.0 else k * rel)
        models.append((f"specify_x{f:.4f}", lambda d, f=f: damage.specify_scaled(VERILOG_VIEW, d, CELL, f),
                       "model delay" if abs(k) > 1 else None))
    models.append(("specify_x0.9", lambda d: damage.specify_scaled(VERILOG_VIEW, d, CELL, 0.9), "model delay"))
    for name, make, expect in models:
        dst = cases / f"{name}.v"
        what = make(dst)
        bad = bench.check(real, bench.model_run(dst, CELL, run_dir / name), report.AGREE["s"])
        if expect is None:
            assert not bad, f"model copy {name} ({what}) is within tolerance but fails: {bad[0]}"
        else:
            assert any(expect in b for b in bad), \
                f"damaged model {name} ({what}) is not caught on '{expect}': {bad[:2]}"
    model = bench.model_run(VERILOG_VIEW, CELL, run_dir / "model_for_swing")
    for name, (result, must_fail) in swing_probes(real).items():
        bad = bench.check(result, model)
        assert bool(bad) == must_fail, f"output level {name}: check says {bad[:1] or 'fine'}"


def gate_sim_report_fresh(run_dir):
    """reports/CELL.md and CELL's rows of tests/unmet.tsv match a fresh measurement
    within report.FRESH; each floor of FRESH and AGREE lies below 1 % of the
    smallest fresh figure of its kind; a figure moved 1.5x its tolerance either way, a missing
    and a stale unmet row are caught, 0.5x its tolerance is not."""
    extracted(CELL)
    res, areas = report.measure_all([CELL], run_dir)
    committed = report.REPORTS / f"{CELL}.md"
    assert committed.is_file(), f"missing committed report {committed} (run flow/report.py {CELL})"
    unmet = report.read_unmet()[1]
    bad = report.compare(CELL, res, areas, committed.read_text(), unmet)
    assert not bad, f"{committed.name} / tests/unmet.tsv stale: {bad[0]}" + (
        f" (+{len(bad) - 1} more)" if len(bad) > 1 else "")
    for name, tols in (("FRESH", report.FRESH), ("AGREE", report.AGREE)):
        for unit, (_, floor) in tols.items():
            if unit == "um2":
                continue
            smallest = min(abs(r[k]) for r in res.values() for k, u in report.UNITS.items() if u == unit)
            assert floor < 0.01 * smallest, \
                f"{name} floor {floor:g} {unit} is not below 1 % of the smallest figure {smallest:g} {unit}"
    fresh = report.render(CELL, res, areas)
    rows = report.unmet_rows(CELL, res, areas)
    assert not report.compare(CELL, res, areas, fresh, rows), "fresh report disagrees with itself"
    for key, _, unit in report.FIGURES:
        rel = report.FRESH[unit][0]
        for corner in (TYP, SLOW):
            for k, must_fail in ((1.5, True), (-1.5, True), (0.5, False), (-0.5, False)):
                moved = {n: dict(r) for n, r in res.items()}
                moved[(CELL, corner)][key] *= 1 + k * rel
                caught = bool(report.compare(CELL, res, areas, report.render(CELL, moved, areas), rows))
                assert caught == must_fail, \
                    f"{key} at {corner} moved by {k:+g}x its tolerance: compare says {'caught' if caught else 'fine'}"
    if rows:
        assert report.compare(CELL, res, areas, fresh, rows[1:]), \
            "report check misses a deleted tests/unmet.tsv row"
    want = {(r[0], r[3]) for r in rows}
    extra = next([report.LABELS[k], "<= 0 s", "1 s", f"{CELL}/{c}"] for c in (TYP, SLOW)
                 for k in report.UNMET_KEYS if (report.LABELS[k], f"{CELL}/{c}") not in want)
    assert report.compare(CELL, res, areas, fresh, rows + [extra]), \
        "report check misses a stale tests/unmet.tsv row"


def gate_sim_report_matches_liberty(run_dir):
    """Every figure of CELL in reports/CELL.md (delays, energy per supply per edge,
    static currents) agrees with the committed Liberty at the bench point within
    report.AGREE (static currents 3 %): two code paths, flow/bench.py and
    flow/char.py.  Each figure moved 1.5x its tolerance either way must fail,
    0.5x must pass."""
    common.kit()
    text = (report.REPORTS / f"{CELL}.md").read_text()
    figures, _, bad = report.read_report(CELL, text)
    assert not bad, bad[0]
    for corner in (TYP, SLOW):
        bad = report.liberty_problems(CELL, corner, figures[(CELL, corner)], liberty(corner))
        assert not bad, bad[0]
    corner = TYP
    ours = figures[(CELL, corner)]
    for key in (k for k, _, _ in report.FIGURES if not k.endswith("_cycle")):
        rel = report.AGREE[report.UNITS[key]][0]
        for k, must_fail in ((1.5, True), (-1.5, True), (0.5, False), (-0.5, False)):
            moved = dict(ours, **{key: ours[key] * (1 + k * rel)})
            caught = bool(report.liberty_problems(CELL, corner, moved, liberty(corner)))
            assert caught == must_fail, \
                f"{key} moved by {k:+g}x the tolerance {rel:g}: the Liberty check says {'caught' if caught else 'fine'}"


def gate_sim_bad_input(run_dir):
    """bench.py / report.py on a missing netlist, an unknown cell and a netlist
    ngspice rejects: one line naming the bad thing, exit 2."""
    common.kit()
    bad_net = common.ROOT / "tests" / "cases" / "bad_netlist.spice"
    missing = Path(run_dir) / "no_such_netlist.spice"
    for args, name in (
            (["bench.py", str(missing), CELL], str(missing)),
            (["bench.py", str(bad_net), CELL], bad_net.stem),
            (["report.py", "no_such_cell"], "no_such_cell"),
            (["netlist.py", "no_such_cell"], "no_such_cell")):
        p = subprocess.run([sys.executable, str(common.ROOT / "flow" / args[0])] + args[1:],
                           capture_output=True, text=True, cwd=run_dir, stdin=subprocess.DEVNULL)
        lines = [ln for ln in (p.stdout + p.stderr).splitlines() if ln.strip()]
        assert p.returncode == 2, f"{' '.join(args)}: exit {p.returncode}, not 2"
        assert len(lines) == 1 and lines[0].startswith("error:") and name in lines[0], \
            f"{' '.join(args)}: not one error line naming {name}: {lines[:3]}"
