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

import common
import char
import libcheck
import verilog

FLOW = common.ROOT / "flow"
CORNERS = ("typ_1p20V_3p30V_25C", "slow_1p08V_3p00V_125C")
KIT_LIBS = {"typ_1p20V_3p30V_25C": "sg13g2_stdcell_typ_1p20V_25C.lib",
            "slow_1p08V_3p00V_125C": "sg13g2_stdcell_slow_1p08V_125C.lib"}
REL_TOL = 0.01          # committed vs fresh, every figure
TIME_ABS_TOL = 0.0005   # ns (0.5 ps), for times
STA_TOL = 1e-5          # ns: OpenSTA's report (6 digits) against our own table lookup
ARC_CELL, ARC_OUT = "lsup_cm_x1", "X"


def committed(corner):
    return common.VIEWS / f"coshift_{corner}.lib"


def fresh(corner):
    """build/views Liberty of a corner, which `make lib` makes from build/pex."""
    common.kit()
    path = common.BUILD / "views" / f"coshift_{corner}.lib"
    assert path.is_file(), f"missing fresh {path} (run make lib)"
    newer = [p for p in [FLOW / "char.py"] + sorted((common.BUILD / "pex").glob("*.spice"))
             if p.stat().st_mtime > path.stat().st_mtime]
    assert not newer, f"stale {path}: older than {newer[0]} (run make lib)"
    return path


def run_libcheck(*files):
    p = subprocess.run([sys.executable, str(FLOW / "libcheck.py")] + [str(f) for f in files],
                       capture_output=True, text=True)
    return p.returncode, (p.stdout + p.stderr).strip()


# ------------------------------------------------------------ (a), (f) checker
def gate_liberty_libcheck(run_dir):
    """libcheck passes on the committed and fresh files; a copy with one
    related_power_pin removed fails it."""
    files = [f(c) for c in CORNERS for f in (committed, fresh)]
    for f in files:
        assert f.is_file(), f"missing {f}"
    rc, out = run_libcheck(*files)
    assert rc == 0, f"libcheck: {out.splitlines()[0] if out else f'exit {rc}'}"
    text = committed(CORNERS[0]).read_text()
    damaged, n = re.subn(r"^[ \t]*related_power_pin\s*:[^;]*;[ \t]*\n", "", text, count=1, flags=re.M)
    assert n == 1, "no related_power_pin to remove in the committed Liberty"
    bad = Path(run_dir) / "no_related_power_pin.lib"
    bad.write_text(damaged)
    rc, out = run_libcheck(bad)
    assert rc == 1 and "missing related_power_pin" in out, \
        f"libcheck missed a removed related_power_pin (exit {rc}: {out[:120]})"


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


def damage_halve_delay(text):
    """The text with the middle value of the first cell_rise table halved."""
    m = re.search(r"cell_rise\s*\([^)]*\)\s*\{.*?values\s*\(\s*\\?\s*\"([^\"]*)\"", text, re.S)
    assert m, "no cell_rise values to damage"
    vals = m.group(1).split(",")
    k = len(vals) // 2
    vals[k] = f" {float(vals[k]) / 2:.6g}"
    return text[:m.start(1)] + ",".join(vals) + text[m.end(1):]


def gate_liberty_fresh_matches_committed(run_dir):
    """Every figure of views/coshift_CORNER.lib within 1 % (0.5 ps for times) of
    the fresh build/views file; a copy with one delay halved is caught."""
    for c in CORNERS:
        assert committed(c).is_file(), f"missing {committed(c)}"
        diff = compare(libcheck.parse(fresh(c)), libcheck.parse(committed(c)))
        assert not diff, f"{committed(c).name} vs fresh: {len(diff)} differences, first {diff[0]}"
    bad = Path(run_dir) / f"halved_{committed(CORNERS[0]).name}"
    bad.write_text(damage_halve_delay(fresh(CORNERS[0]).read_text()))
    diff = compare(libcheck.parse(bad), libcheck.parse(committed(CORNERS[0])))
    assert any("cell_rise" in d for d in diff), "a halved cell_rise value was not caught"


# ------------------------------------------------------------ (d) OpenSTA
PATH_LINE = re.compile(r"^\s*([-0-9.]+)?\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([\^v])\s+(\S+)\s+\((\w+)\)")


def sta_paths(corner, lib, run_dir):
    """Run OpenSTA on tests/cases/lsup_path.v with the kit's stdcell Liberty and `lib`;
    returns [(edge, slew at A, load at X, delay A->X)] for the max and min paths."""
    k = common.kit()
    common.tool("sta")
    kit_lib = k / "libs.ref" / "sg13g2_stdcell" / "lib" / KIT_LIBS[corner]
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    tcl = run_dir / f"{corner}.tcl"
    tcl.write_text(f"""read_liberty {kit_lib}
read_liberty {lib}
read_verilog {common.ROOT / 'tests' / 'cases' / 'lsup_path.v'}
link_design lsup_path
create_clock -name clk -period 20 [get_ports clk]
set_input_delay 0 -clock clk [get_ports {{d rst_n}}]
set_output_delay 0 -clock clk [get_ports x]
set_load {char.LOADS[2]} [get_ports x]
report_checks -path_delay max -fields {{slew cap input_pins}} -digits 6 -to [get_ports x]
report_checks -path_delay min -fields {{slew cap input_pins}} -digits 6 -to [get_ports x]
""")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], cwd=run_dir,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (run_dir / f"{corner}.log").write_text(p.stdout + p.stderr)
    assert p.returncode == 0, f"sta failed on {lib.name} (log {run_dir / f'{corner}.log'})"
    assert "Warning" not in p.stdout + p.stderr and "Error" not in p.stdout + p.stderr, \
        f"sta warned reading {lib.name}: see {run_dir / f'{corner}.log'}"
    paths = []
    for report in p.stdout.split("Startpoint:")[1:]:
        rows = {m.group(6): m for m in map(PATH_LINE.match, report.splitlines()) if m}
        a, x = rows.get("u_ls/A"), rows.get("u_ls/X")
        assert a and x and x.group(7) == ARC_CELL, \
            f"{corner}: OpenSTA path does not go through u_ls A->X ({lib.name})"
        paths.append((x.group(5), float(a.group(2)), float(x.group(1)), float(x.group(3))))
    assert len(paths) == 2, f"{corner}: OpenSTA reported {len(paths)} paths, want max and min"
    return paths


def sta_problem(corner, sta_lib, table_lib, run_dir):
    """None when OpenSTA's A->X delays on the path equal the table lookup of table_lib."""
    lib = libcheck.parse(table_lib)
    for edge, slew, load, delay in sta_paths(corner, sta_lib, run_dir):
        kind = "cell_rise" if edge == "^" else "cell_fall"
        want = libcheck.lookup(lib, libcheck.arc_tables(lib, ARC_CELL, ARC_OUT, kind), slew, load)
        if abs(delay - want) > STA_TOL:
            return (f"{corner}: OpenSTA {kind} of u_ls {delay:.6f} ns at slew {slew} ns, load {load} pF; "
                    f"{Path(table_lib).name} gives {want:.6f} ns")
    return None


def gate_liberty_sta_path(run_dir):
    """OpenSTA reads each committed Liberty with the kit's stdcell Liberty and times
    flip-flop -> lsup_cm_x1 -> output with the table's A->X delay; fed a copy with
    the cell's delay tables halved, the comparison fails."""
    for c in CORNERS:
        p = sta_problem(c, committed(c), committed(c), Path(run_dir) / "views")
        assert p is None, p
    text = committed(CORNERS[0]).read_text()
    halved = re.sub(r"(cell_(?:rise|fall)\s*\([^)]*\)\s*\{.*?values\s*\()(.*?)(\);)",
                    lambda m: m.group(1) + re.sub(r"[-+0-9.eE]+(?=[,\"])",
                                                  lambda v: f"{float(v.group(0)) / 2:.6g}",
                                                  m.group(2)) + m.group(3),
                    text, flags=re.S)
    bad = Path(run_dir) / "damaged" / f"halved_{committed(CORNERS[0]).name}"
    bad.parent.mkdir(parents=True)
    bad.write_text(halved)
    assert sta_problem(CORNERS[0], bad, committed(CORNERS[0]), bad.parent) is not None, \
        "OpenSTA with halved delays was not caught"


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
                key = (t.attrs["related_pin"], pin.name)
                want = []
                for kind in ("cell_rise", "cell_fall"):
                    i1, i2, rows = libcheck.table(lib, t.sub(kind)[0])
                    assert verilog.NOMINAL_SLEW in i1 and verilog.NOMINAL_LOAD in i2, \
                        f"{Path(lib_file).name}: the nominal point is not an index point"
                    want.append(rows[i1.index(verilog.NOMINAL_SLEW)][i2.index(verilog.NOMINAL_LOAD)])
                if key not in got:
                    out.append(f"{Path(vfile).name}: {cell.name} has no specify arc {key[0]} => {key[1]}")
                elif any(abs(g - w) > 1e-6 * abs(w) for g, w in zip(got[key], want)):
                    out.append(f"{Path(vfile).name}: {cell.name} ({key[0]} => {key[1]}) = {got[key]} "
                               f"but {Path(lib_file).name} gives {tuple(want)}")
    return out


def gate_liberty_verilog_delays(run_dir):
    """The specify delays of views/coshift.v and build/views/coshift.v equal the
    typical Liberty's at the nominal point; a copy with one delay changed is caught."""
    typ = CORNERS[0]
    pairs = [(common.VIEWS / "coshift.v", committed(typ)),
             (common.BUILD / "views" / "coshift.v", fresh(typ))]
    for v, lib in pairs:
        assert v.is_file(), f"missing {v}"
        bad = verilog_problems(v, lib)
        assert not bad, bad[0]
    text = pairs[0][0].read_text()
    damaged, n = re.subn(r"(=>\s*\w+\s*\)\s*=\s*\()([-+0-9.eE]+)",
                         lambda m: m.group(1) + f"{float(m.group(2)) * 1.1:.6g}", text, count=1)
    assert n == 1, "no specify delay to damage in views/coshift.v"
    bad = Path(run_dir) / "changed_delay.v"
    bad.write_text(damaged)
    assert verilog_problems(bad, committed(typ)), "a changed specify delay was not caught"
