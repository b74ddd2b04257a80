"""The kit fixture (tests/fixtures/kit_cells.json, flow/kitcells.py): the reports'
kit columns come from it, so a changed kit or bench must fail here.  The flow's
own bench re-simulates the fixed sample (kitcells.sample: the typ bench point,
Monte-Carlo seed kitcells.SAMPLE_SEED, the lowest working VDDL and 10 mV below)
and the kit files' sha256 are the fixture's; tests/gates/xcheck_report.py
(gate_xcheck_report_kit) checks every figure the reports take from it on the
independent path."""
import json
from pathlib import Path

import common
import kitcells
import report
from common import FlowError

TYP = next(iter(report.CORNERS))


def _one_line(fn):
    """The FlowError line fn raises (asserted to be one)."""
    try:
        fn()
    except FlowError as e:
        msg = str(e)
        assert "\n" not in msg, f"not one line: {msg!r}"
        return msg
    raise AssertionError("no error raised")


def sample_probes(entry):
    """[(what, damaged fixture entry, must fail, text a problem must hold)] just past
    each compared figure: every typ bench figure x(1 +- 1.5 x its tolerance) fails and
    x(1 +- 0.5 x) passes; the Monte-Carlo seed's verdict flipped and its delays (when
    measured) 1.5x off fail, 0.5x pass; the lowest VDDL one grid step up and down fails."""
    out = []

    def moved(path, value):
        e = json.loads(json.dumps(entry))
        node = e
        for k in path[:-1]:
            node = node[k]
        node[path[-1]] = value
        return e

    for key, v in entry["bench"][TYP].items():
        tol = max(kitcells.SAMPLE_REL * abs(v), report.FRESH[report.UNITS[key]][1])
        for k in (1.5, -1.5, 0.5, -0.5):
            out.append((f"{key} {k:+g}x", moved(("bench", TYP, key), v + k * tol), abs(k) > 1, key))
    s = kitcells.SAMPLE_SEED - 1
    mc = entry["mc"]["samples"][s]
    out.append(("Monte-Carlo verdict flipped", moved(("mc", "samples", s, 1), not mc[1]), True, "Monte-Carlo seed"))
    for i, what in ((2, "rise"), (3, "fall")):
        if mc[i] is None:
            out.append((f"Monte-Carlo delay {what} where none was measured", moved(("mc", "samples", s, i), 1e-9),
                        True, f"delay {what}"))
            continue
        for k in (1.5, -1.5, 0.5, -0.5):
            out.append((f"Monte-Carlo delay {what} {k:+g}x", moved(("mc", "samples", s, i), mc[i] * (1 + k * kitcells.SAMPLE_REL)),
                        abs(k) > 1, f"delay {what}"))
    v = entry["vddl"]["value"]
    out.append(("lowest VDDL +10 mV", moved(("vddl", "value"), round(v + report.VDDL_GRID_V, 6)), True,
                "still works"))
    out.append(("lowest VDDL -10 mV", moved(("vddl", "value"), round(v - report.VDDL_GRID_V, 6)), True,
                "does not work"))
    return out


def gate_report_kit_fixture(run_dir):
    """Each kit cell the definitions name: the fixture was measured on the kit files
    in place (sha256 of netlist and GDS) and the flow's bench re-simulates its sample
    within kitcells.SAMPLE_REL (0.1 %; the same deterministic simulation) with the same
    Monte-Carlo verdict and a lowest VDDL that works with 10 mV below failing.  Just
    past: every compared figure 1.5x its tolerance either way (0.5x passes), the
    verdict flipped, the lowest VDDL 10 mV up and down, a wrong sha256 and a missing
    fixture, each caught."""
    run_dir = Path(run_dir)
    entries = kitcells.load()
    missing = run_dir / "no_kit_cells.json"
    msg = _one_line(lambda: kitcells.load(missing))
    assert str(missing) in msg, f"a missing fixture is not named: {msg}"
    data = json.loads(kitcells.FIXTURE.read_text())
    for name in entries:
        for what in ("netlist", "gds"):
            bad = json.loads(json.dumps(data))
            h = bad["cells"][name][f"{what}_sha256"]
            bad["cells"][name][f"{what}_sha256"] = ("0" if h[0] != "0" else "1") + h[1:]
            path = run_dir / f"wrong_{what}_sha256.json"
            path.write_text(json.dumps(bad))
            msg = _one_line(lambda: kitcells.load(path))
            assert "sha256" in msg and name in msg, f"a wrong {what} sha256 of {name} is not caught: {msg}"
    for name, cdef in kitcells.kit_cells(common.cells()).items():
        entry = kitcells.entry_for(cdef, entries)
        got = kitcells.sample(name, cdef, entry, run_dir / name)
        bad = kitcells.sample_problems(name, entry, got)
        assert not bad, f"kit fixture {kitcells.FIXTURE.name}: {bad[0]}" + (
            f" (+{len(bad) - 1} more)" if len(bad) > 1 else "")
        for what, damaged, must_fail, word in sample_probes(entry):
            bad = kitcells.sample_problems(name, damaged, got)
            if must_fail:
                assert any(word in b for b in bad), f"{name} fixture {what} not caught on '{word}': {bad[:2]}"
            else:
                assert not bad, f"{name} fixture {what} is within tolerance but fails: {bad[0]}"
