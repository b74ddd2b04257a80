"""Bad-input gates: a missing kit, an unknown cell, a missing tool and a netlist
that does not parse each give one clear line and leave no output behind."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import common

sys.path.insert(0, str(common.ROOT / "tests"))
from cases import planted_bug  # noqa: E402  (the one way a bug is planted in a copy of code)

FLOW = common.ROOT / "flow"
CORNER = "typ_1p20V_3p30V_25C"
BAD_NETLIST = common.ROOT / "tests" / "cases" / "bad_netlist.spice"


def kit_scripts(run_dir):
    """{script: extra arguments before the cell names} of every flow script that
    uses the kit; outputs that the command line names go into run_dir."""
    return {
        "layout.py": [],
        "drc.py": [],
        "lvs.py": [],
        "pex.py": [],
        "char.py": ["--corner", CORNER, "--out", str(Path(run_dir) / "bad_input.lib")],
        "lef.py": ["--out", str(Path(run_dir) / "bad_input.lef")],
        "netlist.py": [],
        "report.py": [],
        "xor_kit.py": [],
    }


# the tool each script runs first; hidden from PATH in gate_input_missing_tool
SCRIPT_TOOL = {"layout.py": "magic", "pex.py": "magic", "char.py": "ngspice",
               "netlist.py": "xschem"}


# build/ folders the kit scripts write by default (flow/README.md); other folders
# (build/tests, build/block, build/locks) belong to runs that go on in parallel.
OUTPUT_DIRS = ("gds", "mag", "sch", "pex", "views", "drc", "lvs", "char", "logs")


def build_files():
    """{file: (mtime, size)} of the kit scripts' output folders under build/."""
    found = {}
    for sub in OUTPUT_DIRS:
        for top, _, files in os.walk(common.BUILD / sub):
            for f in files:
                path = Path(top) / f
                try:
                    st = path.stat()
                except FileNotFoundError:
                    continue
                found[path] = (st.st_mtime_ns, st.st_size)
    return found


def run_script(script, args, env):
    path = FLOW / script if isinstance(script, str) else script
    assert path.is_file(), f"flow/{script} is missing"
    p = subprocess.run([sys.executable, str(path)] + args, env=env, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL, cwd=common.ROOT)
    lines = [l for l in (p.stdout + p.stderr).splitlines() if l.strip()]
    return p.returncode, lines


def one_line(script, rc, lines, start, name=None):
    """The run failed with exactly one line that starts with `start` (and names `name`)."""
    what = f"flow/{script}"
    assert rc != 0, f"{what} exited 0 on bad input"
    assert len(lines) == 1, f"{what} printed {len(lines)} lines, not one: {' | '.join(lines)[:200]}"
    assert lines[0].startswith(start), f"{what}: {lines[0]!r} does not start with {start!r}"
    if name:
        assert name in lines[0], f"{what}: {lines[0]!r} does not name {name!r}"


def no_new_outputs(before, run_dir, what):
    now = build_files()
    new = sorted(str(p.relative_to(common.ROOT)) for p in now if before.get(p) != now[p])
    assert not new, f"{what} left {new[0]} (new or changed) behind"
    leftovers = [p.name for p in Path(run_dir).glob("bad_input.*")]
    assert not leftovers, f"{what} left {leftovers[0]} behind"


def each_script(scripts, check):
    """Run check(script) for every script; fail with all problems on one line."""
    problems = []
    for script in scripts:
        try:
            check(script)
        except AssertionError as e:
            problems.append(str(e))
    assert not problems, f"{len(problems)} problem(s): " + "; ".join(problems)


def cell():
    cells = common.cells()
    assert cells, "no cells under cells/"
    return cells[0]


def env_without_kit(**extra):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    env.update(extra)
    return env


def gate_input_no_kit(run_dir):
    """PDK_ROOT unset, and PDK_ROOT an empty folder: every kit script says nokit."""
    empty = Path(run_dir) / "empty_pdk_root"
    empty.mkdir()
    before, scripts, name = build_files(), kit_scripts(run_dir), cell()

    def check(script):
        for label, env in (("PDK_ROOT unset", env_without_kit()),
                           ("PDK_ROOT empty", env_without_kit(PDK_ROOT=str(empty)))):
            rc, lines = run_script(script, scripts[script] + [name], env)
            try:
                one_line(script, rc, lines, "nokit:")
            except AssertionError as e:
                raise AssertionError(f"{label}: {e}") from None
            no_new_outputs(before, run_dir, f"flow/{script} ({label})")
    each_script(scripts, check)


def unknown_names():
    """Names that are not cells: one far off, and a real cell's name one
    character short and one character long (no prefix matching)."""
    return ["no_such_cell", cell()[:-1], cell() + "x"]


def gate_input_unknown_cell(run_dir):
    """An unknown cell name: `error: unknown cell ...`, exit 2, nothing written."""
    common.kit()
    before, scripts = build_files(), kit_scripts(run_dir)

    def check(script):
        for name in unknown_names():
            rc, lines = run_script(script, scripts[script] + [name], dict(os.environ))
            one_line(script, rc, lines, "error: unknown cell", f"'{name}'")
            assert rc == 2, f"flow/{script} exited {rc} on unknown cell {name}, not 2"
            no_new_outputs(before, run_dir, f"flow/{script} (unknown cell {name})")
    each_script(scripts, check)


def path_without(run_dir, missing):
    """A PATH folder with every program of the real PATH except `missing`."""
    bin_dir = Path(run_dir) / f"path_without_{missing}"
    bin_dir.mkdir(exist_ok=True)
    for d in os.environ.get("PATH", "").split(os.pathsep):
        if not os.path.isdir(d):
            continue
        for exe in os.scandir(d):
            link = bin_dir / exe.name
            if exe.name != missing and exe.is_file() and not os.path.lexists(link) \
                    and os.access(exe.path, os.X_OK):
                link.symlink_to(exe.path)
    assert shutil.which(missing, path=str(bin_dir)) is None
    return str(bin_dir)


def gate_input_missing_tool(run_dir):
    """A PATH without the script's tool (magic, ngspice, xschem): one line naming it."""
    common.kit()
    before, name = build_files(), cell()

    def check(script):
        missing = SCRIPT_TOOL[script]
        env = dict(os.environ, PATH=path_without(run_dir, missing))
        rc, lines = run_script(script, kit_scripts(run_dir)[script] + [name], env)
        one_line(script, rc, lines, "error:", missing)
        no_new_outputs(before, run_dir, f"flow/{script} (no {missing})")
    each_script(SCRIPT_TOOL, check)


CI_RUN = common.ROOT / ".ci" / "run"


def ci_tools():
    """The TOOLS list of .ci/run (the one list of programs CI checks)."""
    m = re.search(r'^TOOLS="([^"]+)"', CI_RUN.read_text(), re.M)
    assert m, f"{CI_RUN} has no TOOLS list"
    return m.group(1).split()


def gate_input_ci_missing_tool(run_dir):
    """.ci/run stops with one line naming the tool when any one of its tools is
    missing from PATH (each tool in turn), and passes its check with all present."""
    def check_tools(env):
        p = subprocess.run(["bash", str(CI_RUN), "--check-tools"], env=env, capture_output=True,
                           text=True, stdin=subprocess.DEVNULL)
        return p.returncode, [l for l in (p.stdout + p.stderr).splitlines() if l.strip()]

    rc, lines = check_tools(dict(os.environ))
    assert rc == 0, f".ci/run --check-tools failed with every tool present: {lines}"
    problems = []
    for tool in ci_tools():
        rc, lines = check_tools(dict(os.environ, PATH=path_without(run_dir, tool)))
        if rc == 0 or not lines or not lines[0].startswith("ci: missing tools:") \
                or tool not in lines[0].split(":", 2)[2].split():
            problems.append(f"no {tool}: exit {rc}, {lines[:1]}")
        elif lines[-1] != "0 passed, 1 failed":
            problems.append(f"no {tool}: last line {lines[-1]!r}, not the summary")
    env = dict(os.environ, FLOW_HOME=str(Path(run_dir) / "no_orfs"))
    rc, lines = check_tools(env)
    if rc == 0 or "FLOW_HOME" not in lines[0]:
        problems.append(f"no ORFS: exit {rc}, {lines[:1]}")
    assert not problems, f"{len(problems)} problem(s): " + "; ".join(problems)


def run_make(args, cwd=common.ROOT):
    """(exit, stdout lines, stderr lines), empty lines dropped."""
    p = subprocess.run(["make", "--no-print-directory"] + args, cwd=cwd, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    lines = lambda t: [l for l in t.splitlines() if l.strip()]  # noqa: E731
    return p.returncode, lines(p.stdout), lines(p.stderr)


def gate_input_make_unknown_cell(run_dir):
    """`make lvs CELLS=nosuch` (and a good cell beside an unknown one) stops before
    building anything with the flow's unknown-cell message; a known cell passes."""
    common.kit()
    before = build_files()
    for cells in unknown_names() + [f"{cell()} nosuch"]:
        bad = next(n for n in cells.split() if n != cell())
        try:
            common.check_cell(bad)
        except common.FlowError as e:
            message = f"error: {e}"
        else:
            raise AssertionError(f"common.check_cell accepted '{bad}'")
        rc, out, err = run_make(["lvs", f"CELLS={cells}"])
        lines = out + err
        assert rc != 0, f"make lvs CELLS='{cells}' exited 0"
        assert len(lines) == 1 and message in lines[0], \
            f"make lvs CELLS='{cells}': {lines[:2]} is not the one line {message!r}"
    no_new_outputs(before, run_dir, "make lvs CELLS=nosuch")
    rc, out, err = run_make(["-n", "lvs", f"CELLS={cell()}"])
    assert rc == 0, f"make -n lvs CELLS={cell()} failed: {err[:2]}"


def gate_input_make_test_fails_on_build_error(run_dir):
    """In a copy of the tree whose extraction fails (flow/pex.tcl raises first),
    `make test` exits non-zero with `0 passed, 1 failed` as its last line, runs
    no gate, names a log that exists, and leaves no stale extracted netlist
    (one from an earlier build is planted and must be gone)."""
    common.kit()
    name = cell()
    copy = Path(run_dir) / "repo"
    shutil.copytree(common.ROOT, copy, symlinks=True,
                    ignore=shutil.ignore_patterns(".git", "build", "__pycache__"))
    # the copy's runner only says it ran (no recursion into this gate)
    planted_bug.plant(copy / "tests" / "run.py", re.compile(r"\A.*\Z", re.S),
                      'print("GATES RAN")\nprint("1 passed, 0 failed")\n',
                      "the runner replaced by two prints, GATES RAN and a passing summary: it runs no gate")
    planted_bug.plant(copy / "flow" / "pex.tcl", re.compile(r"\A"), 'error "planted failure: extraction broken"\n',
                      "an error raised before anything else: the extraction always fails")
    stale = copy / "build" / "pex" / f"{name}.spice"
    stale.parent.mkdir(parents=True)
    stale.write_text(f".subckt {name} stale\n.ends\n")
    rc, out, err = run_make(["test"], cwd=copy)
    assert rc != 0, "make test exited 0 with extraction broken"
    # (make's own "*** [Makefile:N: test] Error 1" goes to stderr)
    assert out and out[-1] == "0 passed, 1 failed", f"make test's output ended with {out[-1:]}"
    lines = out + err
    assert "GATES RAN" not in lines, "make test ran the gates after a failed build"
    logs = [Path(m) for l in lines for m in re.findall(r"\(log: ([^)]+)\)", l)]
    assert logs, f"no error names a log: {[l for l in lines if 'rror' in l][:2]}"
    gone = [str(p) for p in logs if not p.is_file()]
    assert not gone, f"error names a log that does not exist: {gone[0]}"
    assert not stale.exists(), f"stale {stale.relative_to(copy)} left after the failed extraction"


def gate_input_bad_netlist(run_dir):
    """A netlist that does not parse, simulated through spice.simulate(): one-line
    error naming it."""
    import spice
    deck = BAD_NETLIST.read_text() + (
        "\nVA A 0 PULSE(0 1.2 5n 1n 1n 4n 10n)\nXU1 A X VDD VDDH 0 lsup_cm_x1\n"
        f"{spice.header(CORNER)}.control\ntran 0.1n 20n\n.endc\n.end\n")
    try:
        spice.simulate(deck, Path(run_dir) / "sim", name=BAD_NETLIST.stem)
    except common.FlowError as e:
        msg = str(e)
        assert "\n" not in msg, f"error is not one line: {msg!r}"
        assert BAD_NETLIST.stem in msg, f"error does not name {BAD_NETLIST.stem}: {msg!r}"
        return
    raise AssertionError(f"spice.simulate() accepted {BAD_NETLIST.name}")


def gate_input_runner_reports_nokit(run_dir):
    """tests/run.py, with PDK_ROOT unset, reports a kit gate as NOKIT and counts it
    failed.  Runs on a copy of the runner, flow/ and one gate file, so its run
    folders cannot touch this run's."""
    common.kit()
    copy = Path(run_dir) / "repo"
    shutil.copytree(FLOW, copy / "flow", ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "tests" / "gates").mkdir(parents=True)
    (copy / "cells").mkdir()
    shutil.copy2(common.ROOT / "tests" / "run.py", copy / "tests" / "run.py")
    shutil.copy2(common.ROOT / "tests" / "gates" / "xor.py", copy / "tests" / "gates" / "xor.py")
    p = subprocess.run([sys.executable, str(copy / "tests" / "run.py"), "-j", "1",
                        "-k", "gate_xor_no_kit_copy"], env=env_without_kit(),
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    out = p.stdout.strip().splitlines()
    assert any(l.startswith("NOKIT") for l in out), f"run.py did not print NOKIT: {out[:3]}"
    assert out and out[-1] == "0 passed, 1 failed", f"run.py ended with {out[-1:]}"
    assert p.returncode != 0, "run.py exited 0 with a NOKIT gate"


STUB_GATES = """import time
def gate_a_long(run_dir):
    time.sleep(0.3)
def gate_b_short(run_dir):
    pass
def gate_c_unmeasured(run_dir):
    pass
def gate_d_fails(run_dir):
    import os
    assert os.environ.get("COSHIFT_FAIL") != "1", "planted failure"
"""


def runner_copy(run_dir, cost_table):
    """A copy of the runner, flow/ and the cells' definitions with stub gates and
    the gate times `cost_table` ({gate: seconds}) in its tests/cost.tsv."""
    copy = Path(run_dir) / "repo"
    shutil.copytree(FLOW, copy / "flow", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(common.CELLS_DIR, copy / "cells")
    (copy / "tests" / "gates").mkdir(parents=True)
    shutil.copy2(common.ROOT / "tests" / "run.py", copy / "tests" / "run.py")
    (copy / "tests" / "gates" / "stub.py").write_text(STUB_GATES)
    (copy / "tests" / "cost.tsv").write_text(
        "gate\tseconds\n" + "".join(f"stub.{g}\t{s}\n" for g, s in cost_table.items()))
    return copy


def run_runner(copy, args, **env):
    p = subprocess.run([sys.executable, str(copy / "tests" / "run.py"), "-j", "1"] + args,
                       env=dict(os.environ, **env), capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return p.returncode, p.stdout.strip().splitlines()


def gate_input_runner_stages(run_dir):
    """tests/run.py's stages and order, on stub gates in a copy: gates start longest
    first by tests/cost.tsv, unmeasured ones before all (one worker: the printed
    order is the start order); a failing stage-1 gate ends the run with the summary
    line and no stage-1 record, so stage 2 then refuses to run; a passing stage 1
    hands its count to stage 2, whose summary counts both; stage 2 with no cell of
    its kinds runs no gate and says so; a failed stage-2 build counts as one failure."""
    copy = runner_copy(run_dir, {"gate_a_long": 9, "gate_b_short": 1, "gate_d_fails": 5})
    rc, out = run_runner(copy, ["--stage", "1"])
    order = [l.split()[1] for l in out if l.startswith("PASS")]
    assert order == ["stub.gate_c_unmeasured", "stub.gate_a_long", "stub.gate_d_fails", "stub.gate_b_short"], \
        f"gates did not start longest first: {order}"
    assert rc == 0 and out[-1].startswith("stage 1 done"), f"stage 1 ended {rc}, {out[-1:]}"
    rc, out = run_runner(copy, ["--stage", "2"])
    assert rc == 0 and out[-1] == "4 passed, 0 failed", f"stage 2 after stage 1: {rc}, {out[-2:]}"
    assert any("no gate runs" in l for l in out), f"stage 2 with no other cell did not say so: {out}"
    rc, out = run_runner(copy, ["--stage", "1"], COSHIFT_FAIL="1")
    assert rc != 0 and out[-1] == "3 passed, 1 failed", f"failing stage 1 ended {rc}, {out[-1:]}"
    rc, out = run_runner(copy, ["--stage", "2"])
    assert rc != 0 and out[-1] == "0 passed, 1 failed", f"stage 2 ran after a failed stage 1: {rc}, {out[-2:]}"
    run_runner(copy, ["--stage", "1"])
    rc, out = run_runner(copy, ["--stage", "2", "--build-failed"])
    assert rc != 0 and out[-1] == "4 passed, 1 failed", f"failed stage-2 build: {rc}, {out[-2:]}"


def gate_input_checks_fire(run_dir):
    """Damaged scripts the checks above must reject: a traceback instead of one
    line, exit 0 on bad input, a wrong first word, and a file left in build/."""
    bad = {
        "traceback": "import common\ncommon.kit()\n",
        "exit0": "print('nokit: but exit 0')\n",
        "wrong_word": "import sys\nprint('warning: unknown cell no_such_cell', file=sys.stderr)\n"
                      "sys.exit(2)\n",
    }
    env = env_without_kit(PYTHONPATH=str(FLOW))
    for name, body in bad.items():
        path = Path(run_dir) / f"damaged_{name}.py"
        path.write_text(body)
        rc, lines = run_script(path, [], env)
        try:
            one_line(path.name, rc, lines, "nokit:" if name != "wrong_word" else "error: unknown cell")
        except AssertionError:
            continue
        raise AssertionError(f"one-line check accepted {path.name}: rc {rc}, {lines}")
    before = build_files()
    assert before, "build/ is empty: run `make` first"
    some = sorted(before)[0]
    for what, left, seen in (("a file in build/", None, {p: before[p] for p in before if p != some}),
                             ("an output in the run folder", "bad_input.lef", before)):
        if left:
            (Path(run_dir) / left).write_text("half")
        try:
            no_new_outputs(seen, run_dir, "damaged run")
        except AssertionError:
            continue
        raise AssertionError(f"leftover check missed {what}")


def definition_damage(d):
    """{name: (damaged definition dict, word the one error line must carry)}: every
    kind of fault flow/celldef.py checks, each side (missing and extra, a wrong
    name and a wrong kind of pin)."""
    import copy
    import json

    def edit(change):
        x = copy.deepcopy(d)
        change(x)
        return x

    def pin(x, name):
        return next(p for p in x["pins"] if p["name"] == name)
    sig_in = next(p["name"] for p in d["pins"] if p["direction"] == "input")
    sig_out = next(p["name"] for p in d["pins"] if p["direction"] == "output")
    gnd = next(p["name"] for p in d["pins"] if p["direction"] == "ground")
    pwr = [p["name"] for p in d["pins"] if p["direction"] == "power"]
    cases = {
        "key_missing": (edit(lambda x: x.pop("kind")), "missing key 'kind'"),
        "key_extra": (edit(lambda x: x.update(drive=1)), "unknown key 'drive'"),
        "cell_name": (edit(lambda x: x.update(cell=x["cell"] + "x")), "folder"),
        "kind_unknown": (edit(lambda x: x.update(kind="LHX")), "unknown kind"),
        "related_power_missing": (edit(lambda x: pin(x, sig_in).pop("related_power")), "has no related_power"),
        "related_power_unknown": (edit(lambda x: pin(x, sig_in).update(related_power="VDDX")),
                                  "'VDDX' is not a pin"),
        "related_power_is_ground": (edit(lambda x: pin(x, sig_out).update(related_power=gnd)),
                                    "is not a power pin"),
        "related_ground_missing": (edit(lambda x: pin(x, sig_out).pop("related_ground")),
                                   "has no related_ground"),
        "related_ground_is_power": (edit(lambda x: pin(x, sig_in).update(related_ground=pwr[0])),
                                    "is not a ground pin"),
        "function_missing": (edit(lambda x: pin(x, sig_out).pop("function")), "has no function"),
        "function_unknown_pin": (edit(lambda x: pin(x, sig_out).update(function=sig_in + "&Q")),
                                 "names 'Q'"),
        "function_bad": (edit(lambda x: pin(x, sig_out).update(function=sig_in + "$")), "bad function"),
        "pin_twice": (edit(lambda x: x["pins"].append(dict(pin(x, gnd)))), "listed twice"),
        "direction_unknown": (edit(lambda x: pin(x, sig_in).update(direction="inout")), "unknown direction"),
        "supply_missing": (edit(lambda x: pin(x, pwr[0]).pop("supply")), "has no supply"),
        "supply_unknown": (edit(lambda x: pin(x, pwr[0]).update(supply="vddx")), "unknown supply"),
        "ground_missing": (edit(lambda x: x.update(pins=[p for p in x["pins"] if p["name"] != gnd])),
                           "0 ground pins"),
        "shifter_supplies_swapped": (edit(lambda x: [pin(x, q).update(supply=s) for q, s in
                                                     zip(pwr, [pin(x, q)["supply"] for q in reversed(pwr)])]),
                                     "needs the input on"),
        "kit_pin_missing": (edit(lambda x: x["kit_cell"]["pins"].pop(gnd)), "one to one"),
        "kit_pin_extra": (edit(lambda x: x["kit_cell"]["pins"].update(Q="q")), "one to one"),
    }
    return {name: (json.dumps(x, indent=1), word) for name, (x, word) in cases.items()} | \
        {"not_json": (json.dumps(d)[:-1], "not JSON")}


def gate_input_bad_definition(run_dir):
    """flow/celldef.py on damaged copies of every cell's definition: each kind of
    fault it checks gives one `error: bad cell definition PATH: ...` line (exit 2)
    naming the fault; the cell's own definition passes."""
    import json
    each_script(common.cells(), lambda c: _bad_definitions(run_dir, c, json))


def _bad_definitions(run_dir, cell_name, json):
    src = common.CELLS_DIR / cell_name / f"{cell_name}.json"
    d = json.loads(src.read_text())
    for name, (text, word) in definition_damage(d).items():
        path = Path(run_dir) / name / src.name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        rc, lines = run_script("celldef.py", ["--file", str(path)], os.environ)
        assert rc == 2, f"{cell_name} {name}: exit {rc}, not 2 ({lines[:1]})"
        one_line("celldef.py", rc, lines, f"error: bad cell definition {path}", word)
    rc, lines = run_script("celldef.py", ["--file", str(src)], os.environ)
    assert rc == 0 and len(lines) == 1 and lines[0].startswith(f"{cell_name}:"), \
        f"{cell_name}: its own definition fails: {lines[:2]}"
