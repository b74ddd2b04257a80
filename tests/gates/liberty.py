"""Liberty gates: the committed views/coshift_CORNER.lib pass the checker, agree
with a fresh characterisation (build/views, made by `make lib` from build/pex),
OpenSTA times a path through the cell with the table's delay, and the Verilog
view's specify delays are the Liberty's.  (Every entry re-simulated on a second
code path: tests/gates/xcheck.py.)  Each check is also run on a damaged copy made here by a
scripted edit, and must catch it."""
import re
import subprocess
import sys
from pathlib import Path

import bench
import celldef
import common
import char
import libcheck
import spice
import verilog

FLOW = common.ROOT / "flow"
CORNERS = tuple(spice.CORNERS)
REL_TOL = 0.01          # committed vs fresh, every figure
TIME_ABS_TOL = 0.0005   # ns (0.5 ps), for times
STA_TOL = 1e-5          # ns: OpenSTA's report (6 digits) against our own table lookup
VERILOG_TOL = 1e-6      # relative: a specify delay is the Liberty's number


def kit_stdcell_lib(corner):
    """The kit stdcell Liberty of a corner: typ_1p20V_3p30V_25C -> sg13g2_stdcell_typ_1p20V_25C.lib."""
    kind, vddl, _, temp = corner.split("_")
    return common.kit() / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{kind}_{vddl}_{temp}.lib"


def committed(corner):
    return common.VIEWS / f"coshift_{corner}.lib"


def fresh(corner):
    """build/views Liberty of a corner, which `make lib` makes from build/pex."""
    common.kit()
    path = common.BUILD / "views" / f"coshift_{corner}.lib"
    assert path.is_file(), f"missing fresh {path} (run make lib)"
    newer = [p for p in [FLOW / "char.py", FLOW / "bench.py", FLOW / "spice.py"]
             + sorted((common.BUILD / "pex").glob("*.spice"))
             if p.stat().st_mtime > path.stat().st_mtime]
    assert not newer, f"stale {path}: older than {newer[0]} (run make lib)"
    return path


def run_libcheck(*files):
    p = subprocess.run([sys.executable, str(FLOW / "libcheck.py")] + [str(f) for f in files],
                       capture_output=True, text=True)
    return p.returncode, (p.stdout + p.stderr).strip()


# ------------------------------------------------------------ (a), (f) checker
def _sub1(text, pattern, repl, flags=re.M):
    out, n = re.subn(pattern, repl, text, count=1, flags=flags)
    assert n == 1, f"libcheck probe: pattern {pattern!r} not found in the committed Liberty"
    return out


def _values_row(text, change):
    """The first values row of the first table changed by change(list of numbers)."""
    m = re.search(r'values\s*\(\s*\\?\s*"([^"]*)"', text)
    assert m, "no values row"
    row = [v.strip() for v in m.group(1).split(",")]
    return text[:m.start(1)] + ", ".join(change(row)) + text[m.end(1):]


def libcheck_probes(text):
    """{name: (damaged text, word the problem line carries)}: one copy per kind
    of thing libcheck checks, missing and wrong (or extra) where both exist."""
    without = lambda attr: _sub1(text, rf"^[ \t]*{attr}\s*:[^;]*;[ \t]*\n", "")  # noqa: E731
    unknown = lambda attr, v: _sub1(text, rf"({attr}\s*:\s*)\"?\w+\"?", rf"\g<1>{v}")  # noqa: E731
    return {
        "related_power_pin missing": (without("related_power_pin"), "missing related_power_pin"),
        "related_power_pin unknown": (unknown("related_power_pin", "VDDX"), "related_power_pin 'VDDX'"),
        "related_ground_pin missing": (without("related_ground_pin"), "missing related_ground_pin"),
        "related_pg_pin unknown": (unknown("related_pg_pin", "VDDX"), "related_pg_pin 'VDDX'"),
        "voltage_map missing": (_sub1(text, r"^[ \t]*voltage_map\s*\([^)]*\)\s*;[ \t]*\n", ""),
                                "voltage_name"),
        "pg_type missing": (without("pg_type"), "pg_type"),
        "values row one short": (_values_row(text, lambda r: r[:-1]), "values are not"),
        "values row one extra": (_values_row(text, lambda r: r + [r[-1]]), "values are not"),
        "index not increasing": (_sub1(text, r'(index_1\s*\(\s*"\s*)([^,"]+),\s*([^,"]+)',
                                       lambda m: f"{m.group(1)}{m.group(3)}, {m.group(2)}"),
                                 "not strictly increasing"),
        "is_level_shifter missing": (without("is_level_shifter"), "is_level_shifter"),
        "level_shifter_type unknown": (unknown("level_shifter_type", "UP"), "level_shifter_type"),
        "output function missing": (without("function"), "output without function"),
    }


def gate_liberty_libcheck(run_dir):
    """libcheck passes on the committed and fresh files; each copy of
    libcheck_probes() (each kind of check, missing and wrong) fails it with the
    problem its damage must cause."""
    files = [f(c) for c in CORNERS for f in (committed, fresh)]
    for f in files:
        assert f.is_file(), f"missing {f}"
    rc, out = run_libcheck(*files)
    assert rc == 0, f"libcheck: {out.splitlines()[0] if out else f'exit {rc}'}"
    missed = []
    for i, (name, (text, word)) in enumerate(libcheck_probes(committed(CORNERS[0]).read_text()).items()):
        bad = Path(run_dir) / f"probe{i}.lib"
        bad.write_text(text)
        rc, out = run_libcheck(bad)
        if rc != 1 or word not in out:
            missed.append(f"{name} (exit {rc}: {out[:100]})")
    assert not missed, f"libcheck missed {len(missed)} damaged copies: " + "; ".join(missed)


# ------------------------------------------------------------ (b), (f) fresh vs committed
def _close(a, b, time):
    if abs(a - b) <= REL_TOL * max(abs(a), abs(b)):
        return True
    return time and abs(a - b) <= TIME_ABS_TOL


def _nums(s):
    try:
        return libcheck.numbers(s)
    except ValueError:
        return None


def compare(a, b, time=False, where=""):
    """Differences between two parsed Liberty groups, one line each."""
    out = []
    at = f"{where}/{a.kind}({','.join(a.args)})"
    time = time or a.kind in libcheck.TIME_TABLES
    for k in sorted(set(a.attrs) | set(b.attrs)):
        va, vb = a.attrs.get(k), b.attrs.get(k)
        na, nb = (_nums(va), _nums(vb)) if va is not None and vb is not None else (None, None)
        if na and nb and len(na) == len(nb):
            if not all(_close(x, y, False) for x, y in zip(na, nb)):
                out.append(f"{at} {k}: {va} vs {vb}")
        elif va != vb:
            out.append(f"{at} {k}: {va} vs {vb}")
    for k in sorted(set(a.complex) | set(b.complex)):
        la, lb = a.complex.get(k, []), b.complex.get(k, [])
        fa = [_nums(x) for args in la for x in args]
        fb = [_nums(x) for args in lb for x in args]
        if (len(fa) != len(fb) or any(x is None or y is None or len(x) != len(y)
                                      for x, y in zip(fa, fb))):
            if la != lb:
                out.append(f"{at} {k}: differs")
            continue
        for i, (x, y) in enumerate(zip(fa, fb)):
            bad = [(u, v) for u, v in zip(x, y) if not _close(u, v, time)]
            if bad:
                out.append(f"{at} {k}[{i}]: {bad[0][0]:g} vs {bad[0][1]:g}")
    ga, gb = a.groups, b.groups
    keys = lambda gs: [(g.kind, tuple(g.args)) for g in gs]   # noqa: E731
    if keys(ga) != keys(gb):
        out.append(f"{at}: subgroups differ")
        return out
    for x, y in zip(ga, gb):
        out += compare(x, y, time, at)
    return out


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# every kind of figure the freshness check compares: tables (the value of largest
# magnitude of the first table is moved) and simple attributes (first one)
TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
               "rise_power", "fall_power")
ATTR_KINDS = ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance",
              "max_transition", "cell_leakage_power", "value")


def scale_one(text, kind, factor=None, shift=None, smallest=False):
    """(the Liberty text with one value of the first `kind` table (the largest in
    magnitude, or the smallest with smallest=True) or attribute multiplied by
    factor or moved by shift, the value before)."""
    if kind in TABLE_KINDS:
        m = re.search(rf"\b{kind}\s*\([^)]*\)\s*\{{.*?values\s*\((.*?)\);", text, re.S)
        assert m, f"no {kind} table"
        a, body = m.start(1), m.group(1)
        nums = list(re.finditer(NUMBER, body))
        pick = (min if smallest else max)(nums, key=lambda v: abs(float(v.group(0))))
        start, end = a + pick.start(), a + pick.end()
    else:
        m = re.search(rf"(?<![\w])\b{kind}\s*:\s*({NUMBER})\s*;", text)
        assert m, f"no {kind} attribute"
        start, end = m.start(1), m.end(1)
    v = float(text[start:end])
    new = v * factor if factor is not None else v + shift
    return text[:start] + f"{new:.9g}" + text[end:], v


def freshness_probes(text):
    """{name: (text, must_pass)}: every kind of figure moved 1.5x the freshness
    tolerance up and down (must fail) and 0.5x (must pass); and, on each time
    table whose smallest value is below 50 ps (there the 0.5 ps floor, not 1 %,
    is the limit), that value moved by 1.5x and 0.5x the floor (lsup_cm_x1's
    smallest time is 68 ps, so today only the 1 % side exists)."""
    out = {}
    for kind in TABLE_KINDS + ATTR_KINDS:
        for k in (1.5, -1.5, 0.5, -0.5):
            out[f"{kind} x(1{k * REL_TOL:+.3f})"] = (scale_one(text, kind, factor=1 + k * REL_TOL)[0],
                                                     abs(k) < 1)
    for kind in TABLE_KINDS[:4]:
        for k in (1.5, -1.5, 0.5, -0.5):
            moved, v = scale_one(text, kind, shift=k * TIME_ABS_TOL, smallest=True)
            if abs(v) * REL_TOL < TIME_ABS_TOL:
                out[f"{kind} smallest ({v} ns) {k * TIME_ABS_TOL * 1e3:+.2f} ps"] = (moved, abs(k) < 1)
    return out


def run_cells(lib):
    """The parsed library with the cell groups of this run's cells only (a test
    stage or $COSHIFT_CELLS builds some of the library); a missing one stays
    missing, so the comparison reports it."""
    run = set(common.cells())
    lib.groups = [g for g in lib.groups if g.kind != "cell" or g.name in run
                  or g.name not in common.library_cells()]
    return lib


def gate_liberty_fresh_matches_committed(run_dir):
    """Every figure of views/coshift_CORNER.lib within 1 % (0.5 ps for times) of
    the fresh build/views file.  The comparison itself is probed at its limit on
    the fresh file: each kind of figure moved 1.5x the tolerance either way is
    caught, 0.5x passes (freshness_probes)."""
    for c in CORNERS:
        assert committed(c).is_file(), f"missing {committed(c)}"
        diff = compare(libcheck.parse(fresh(c)), run_cells(libcheck.parse(committed(c))))
        assert not diff, f"{committed(c).name} vs fresh: {len(diff)} differences, first {diff[0]}"
    base_text = fresh(CORNERS[0]).read_text()
    base = libcheck.parse(fresh(CORNERS[0]))
    wrong = []
    for i, (name, (text, must_pass)) in enumerate(freshness_probes(base_text).items()):
        probe = Path(run_dir) / f"probe{i}.lib"
        probe.write_text(text)
        diff = compare(libcheck.parse(probe), base)
        if bool(diff) == must_pass:
            wrong.append(f"{name}: {'caught' if diff else 'passed'}")
    assert not wrong, f"freshness check wrong on {len(wrong)} probes: " + "; ".join(wrong[:4])


# ------------------------------------------------------------ (d) OpenSTA
PATH_LINE = re.compile(r"^\s*([-0-9.]+)?\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([\^v])\s+(\S+)\s+\((\w+)\)")


def path_verilog(cell):
    """A timing case: a kit flip-flop in the row domain drives `cell`'s input;
    its output is a primary output (the pins from the cell's definition)."""
    cdef = celldef.load(cell)
    (i, o), = [(a[0], a[1]) for a in cdef.arcs()]
    return (f"module coshift_path (clk, d, rst_n, x);\n  input clk, d, rst_n;\n  output x;\n  wire q;\n"
            f"  sg13g2_dfrbp_1 u_ff (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q), .Q_N());\n"
            f"  {cell} u_ls (.{i}(q), .{o}(x));\nendmodule\n"), i, o


def sta_paths(corner, lib, run_dir, cell):
    """Run OpenSTA on flip-flop -> cell -> output with the kit's stdcell Liberty and `lib`;
    returns [(edge, slew at the input, load at the output, delay)] for the max and min paths."""
    common.tool("sta")
    kit_lib = kit_stdcell_lib(corner)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    text, i, o = path_verilog(cell)
    design = run_dir / f"{cell}_path.v"
    design.write_text(text)
    tcl = run_dir / f"{corner}_{cell}.tcl"
    tcl.write_text(f"""read_liberty {kit_lib}
read_liberty {lib}
read_verilog {design}
link_design coshift_path
create_clock -name clk -period 20 [get_ports clk]
set_input_delay 0 -clock clk [get_ports {{d rst_n}}]
set_output_delay 0 -clock clk [get_ports x]
set_load {char.LOADS[2]} [get_ports x]
report_checks -path_delay max -fields {{slew cap input_pins}} -digits 6 -to [get_ports x]
report_checks -path_delay min -fields {{slew cap input_pins}} -digits 6 -to [get_ports x]
""")
    log = run_dir / f"{corner}_{cell}.log"
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], cwd=run_dir,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log.write_text(p.stdout + p.stderr)
    assert p.returncode == 0, f"sta failed on {lib.name} (log {log})"
    assert "Warning" not in p.stdout + p.stderr and "Error" not in p.stdout + p.stderr, \
        f"sta warned reading {lib.name}: see {log}"
    paths = []
    for report in p.stdout.split("Startpoint:")[1:]:
        rows = {m.group(6): m for m in map(PATH_LINE.match, report.splitlines()) if m}
        a, x = rows.get(f"u_ls/{i}"), rows.get(f"u_ls/{o}")
        assert a and x and x.group(7) == cell, \
            f"{corner}: OpenSTA path does not go through u_ls {i}->{o} ({lib.name})"
        paths.append((x.group(5), float(a.group(2)), float(x.group(1)), float(x.group(3))))
    assert len(paths) == 2, f"{corner}: OpenSTA reported {len(paths)} paths, want max and min"
    return paths, o


def sta_problem(corner, sta_lib, table_lib, run_dir, cell):
    """None when OpenSTA's delays through `cell` on the path equal the table lookup of table_lib."""
    lib = libcheck.parse(table_lib)
    paths, out = sta_paths(corner, sta_lib, run_dir, cell)
    for edge, slew, load, delay in paths:
        kind = "cell_rise" if edge == "^" else "cell_fall"
        want = libcheck.lookup(lib, libcheck.arc_tables(lib, cell, out, kind), slew, load)
        if abs(delay - want) > STA_TOL:
            return (f"{corner}: OpenSTA {kind} of u_ls ({cell}) {delay:.6f} ns at slew {slew} ns, "
                    f"load {load} pF; {Path(table_lib).name} gives {want:.6f} ns")
    return None


def delays_changed(text, change):
    """The text with every cell_rise / cell_fall value v replaced by change(v)."""
    return re.sub(r"(cell_(?:rise|fall)\s*\([^)]*\)\s*\{.*?values\s*\()(.*?)(\);)",
                  lambda m: m.group(1) + re.sub(r"[-+0-9.eE]+(?=[,\"])",
                                                lambda v: f"{change(float(v.group(0))):.9g}",
                                                m.group(2)) + m.group(3),
                  text, flags=re.S)


def gate_liberty_sta_path(run_dir):
    """OpenSTA reads each committed Liberty with the kit's stdcell Liberty and times
    flip-flop -> CELL -> output, for every cell, with the table's delay (within
    STA_TOL).  Fed copies whose delay tables are moved by 1.5x STA_TOL either way
    (and halved) the comparison fails; moved by 0.5x it passes."""
    cells = common.cells()
    for c in CORNERS:
        for cell in cells:
            p = sta_problem(c, committed(c), committed(c), Path(run_dir) / "views", cell)
            assert p is None, p
    text = committed(CORNERS[0]).read_text()
    probes = {"halved": (lambda v: v / 2, True)}
    for k in (1.5, -1.5, 0.5, -0.5):
        probes[f"shift{k:+g}tol"] = (lambda v, k=k: v + k * STA_TOL, abs(k) > 1)
    wrong = []
    for name, (change, must_fail) in probes.items():
        bad = Path(run_dir) / name / committed(CORNERS[0]).name
        bad.parent.mkdir(parents=True)
        bad.write_text(delays_changed(text, change))
        problem = sta_problem(CORNERS[0], bad, committed(CORNERS[0]), bad.parent, cells[0])
        if (problem is not None) != must_fail:
            wrong.append(f"{name}: {problem or 'passed'}")
    assert not wrong, "OpenSTA path check judged wrong: " + "; ".join(wrong)


# ------------------------------------------------------------ (e), (f) Verilog
def verilog_problems(vfile, lib_file):
    """Differences between the specify delays of vfile and lib_file's cell_rise /
    cell_fall at verilog.NOMINAL_SLEW / NOMINAL_LOAD (an index point: no interpolation)."""
    lib = libcheck.parse(lib_file)
    got = verilog.specify_arcs(Path(vfile).read_text())
    out = []
    for cell in lib.sub("cell"):
        for pin in cell.sub("pin"):
            for t in pin.sub("timing"):
                key = (cell.name, t.attrs["related_pin"], pin.name)
                want = []
                for kind in ("cell_rise", "cell_fall"):
                    i1, i2, rows = libcheck.table(lib, t.sub(kind)[0])
                    assert verilog.NOMINAL_SLEW in i1 and verilog.NOMINAL_LOAD in i2, \
                        f"{Path(lib_file).name}: the nominal point is not an index point"
                    want.append(rows[i1.index(verilog.NOMINAL_SLEW)][i2.index(verilog.NOMINAL_LOAD)])
                if key not in got:
                    out.append(f"{Path(vfile).name}: {cell.name} has no specify arc {key[1]} => {key[2]}")
                elif any(abs(g - w) > VERILOG_TOL * abs(w) for g, w in zip(got[key], want)):
                    out.append(f"{Path(vfile).name}: {cell.name} ({key[1]} => {key[2]}) = {got[key]} "
                               f"but {Path(lib_file).name} gives {tuple(want)}")
    return out


def gate_liberty_verilog_delays(run_dir):
    """The specify delays of views/coshift.v and build/views/coshift.v equal the
    typical Liberty's at the nominal point; a copy with one delay moved 1.5x the
    tolerance either way (and x1.1) is caught, 0.5x is not."""
    typ = CORNERS[0]
    pairs = [(common.VIEWS / "coshift.v", committed(typ)),
             (common.BUILD / "views" / "coshift.v", fresh(typ))]
    for v, lib in pairs:
        assert v.is_file(), f"missing {v}"
        bad = verilog_problems(v, lib)
        assert not bad, bad[0]
    text = pairs[0][0].read_text()
    wrong = []
    for f in (1.1, 1 + 1.5 * VERILOG_TOL, 1 - 1.5 * VERILOG_TOL, 1 + 0.5 * VERILOG_TOL, 1 - 0.5 * VERILOG_TOL):
        damaged, n = re.subn(r"(=>\s*\w+\s*\)\s*=\s*\()([-+0-9.eE]+)",
                             lambda m: m.group(1) + f"{float(m.group(2)) * f:.12g}", text, count=1)
        assert n == 1, "no specify delay to damage in views/coshift.v"
        bad = Path(run_dir) / f"delay_x{f:.7f}.v"
        bad.write_text(damaged)
        caught = bool(verilog_problems(bad, committed(typ)))
        if caught != (abs(f - 1) > VERILOG_TOL):
            wrong.append(f"x{f:.7f} {'caught' if caught else 'passed'}")
    assert not wrong, "specify delay check judged wrong: " + "; ".join(wrong)


def gate_liberty_limits_rule(run_dir):
    """char.limits() on synthetic grids of one arc: output transitions reaching the
    largest slew index exactly at a load index give that load as max_capacitance,
    1 ps past it a load below it (interpolated), never past the last index; a
    grid point whose output misses its rail is an error naming its log; the
    input's max_transition is the largest slew index."""
    cdef = celldef.load(common.cells()[0])
    (arc,) = cdef.arcs()[:1]
    top = char.SLEWS[-1]

    def grid(worst_at, excess=0.0, broken=None):
        """Transitions growing with load; the worst equals `top` + excess at load index worst_at."""
        rows = []
        for i, s in enumerate(char.SLEWS):
            rs = []
            for j, ld in enumerate(char.LOADS):
                t = top * (ld / char.LOADS[worst_at]) + (excess if j >= worst_at else 0.0)
                rs.append({"works": (i, j) != broken, "slew": s, "load": ld, "log": "L",
                           "rise_transition": t * (0.5 if i else 1.0), "fall_transition": t * 0.4})
            rows.append(rs)
        return [(arc, rows)]
    wrong = []
    j = 3
    _, cap = char.limits(cdef, grid(j), "typ")
    if abs(cap[arc[1]] - char.LOADS[j]) > 1e-12:
        wrong.append(f"at the limit: max_capacitance {cap[arc[1]]}, want {char.LOADS[j]}")
    _, cap = char.limits(cdef, grid(j, excess=0.001), "typ")
    if not char.LOADS[j - 1] < cap[arc[1]] < char.LOADS[j]:
        wrong.append(f"1 ps past: max_capacitance {cap[arc[1]]}, want between "
                     f"{char.LOADS[j - 1]} and {char.LOADS[j]}")
    tr, cap = char.limits(cdef, grid(len(char.LOADS) - 1, excess=-0.001), "typ")
    if cap[arc[1]] != char.LOADS[-1] or tr[arc[0]] != top:
        wrong.append(f"within the table: limits {tr} {cap}, want the last indices")
    try:
        char.limits(cdef, grid(j, broken=(5, 5)), "typ")
        wrong.append("a point missing its rail passed")
    except common.FlowError as e:
        if "(log: L)" not in str(e):
            wrong.append(f"a point missing its rail: {e}")
    assert not wrong, "; ".join(wrong)


def gate_liberty_operating_point_rule(run_dir):
    """char.operating_point_problems(), the guard that every transient starts from the
    leakage deck's DC state (lsup_fb_x1 has a second DC solution ngspice can land on),
    on a synthetic grid of the first cell's arcs whose instance currents are the
    committed typ Liberty's leakage: exact passes; each current moved 1.5x OP_AGREE
    either way fails, naming the supply and the instance's log; 0.5x passes; a current
    of 0 A against 1.5x and 0.5x the floor OP_FLOOR_A likewise."""
    corner = CORNERS[0]
    cdef = celldef.load(common.cells()[0])
    v = bench.levels(cdef, corner)
    cell = next(g for g in libcheck.parse(committed(corner)).sub("cell") if g.name == cdef.name)
    leak = {}
    for g in cell.sub("leakage_power"):
        leak.setdefault(g.attrs["when"].strip('"'), {})[g.attrs["related_pg_pin"]] = float(g.attrs["value"])

    def grid(moved=None, factor=1.0, value=None, leak=leak):
        """arcs_grid: every edge instance at the leakage deck's currents `leak`; the
        instance current `moved` = (state, pin) times factor, or `value` A."""
        arcs = []
        for arc in cdef.arcs():
            inp, _, _, side = arc
            row = {"log": f"LOG_{inp}"}
            for state, level in (("lo", 0), ("hi", 1)):
                when = char.state_when(cdef, dict(side, **{inp: level}))
                for p in cdef.powers:
                    amps = leak[when][p.name] * 1e-12 / v[p.supply]
                    if moved == (state, p.name):
                        amps = value if value is not None else amps * factor
                    row[f"i_{p.supply}_{state}"] = amps
            arcs.append((arc, [[row]]))
        return arcs
    wrong = []
    if char.operating_point_problems(cdef, grid(), leak, corner):
        wrong.append("the exact currents are judged off")
    for state in ("lo", "hi"):
        for p in cdef.powers:
            for k in (1.5, -1.5, 0.5, -0.5):
                bad = char.operating_point_problems(cdef, grid((state, p.name), 1 + k * char.OP_AGREE),
                                                    leak, corner)
                caught = any(p.name in b and "(log: LOG_" in b for b in bad)
                if caught != (abs(k) > 1):
                    wrong.append(f"{p.name} {state} x(1{k * char.OP_AGREE:+g}): {'caught' if caught else 'missed'}")
    # the floor: a supply that draws nothing in the leakage deck
    p = cdef.powers[0]
    zero = {w: dict(d, **{p.name: 0.0}) for w, d in leak.items()}
    for k in (1.5, 0.5):
        bad = char.operating_point_problems(cdef, grid(("lo", p.name), value=k * char.OP_FLOOR_A, leak=zero),
                                            zero, corner)
        if bool(bad) != (k > 1):
            wrong.append(f"{p.name} at {k}x the floor against 0 A: {'caught' if bad else 'missed'}")
    assert not wrong, "operating-point guard judged wrong: " + "; ".join(wrong)
