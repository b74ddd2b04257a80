"""Shared helpers for coshift's flow scripts and test gates: kit lookup,
tool runs with one-line errors, and outputs that appear only when complete."""
import json
import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CELLS_DIR = ROOT / "cells"
VIEWS = ROOT / "views"
# Cases that issues name: ../shared/cases/c-* beside the clone (read-only in CI)
SHARED_CASES = ROOT.parent / "shared" / "cases"


class NoKit(Exception):
    """PDK_ROOT unset or the ihp-sg13g2 tree missing."""


class FlowError(Exception):
    """A one-line, user-facing error (bad cell name, missing tool, bad netlist)."""


def kit():
    """Path of the ihp-sg13g2 kit, or NoKit."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NoKit("PDK_ROOT is not set")
    k = Path(root) / "ihp-sg13g2"
    if not (k / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py").is_file():
        raise NoKit(f"no ihp-sg13g2 kit under PDK_ROOT={root}")
    return k


# A run over some of the library's cells (the test stages, a cost comparison):
# the names in this variable, else every cell.
CELLS_ENV = "COSHIFT_CELLS"


def library_cells():
    """Every cell of the library: one folder each under cells/, holding its definition CELL.json."""
    return sorted(p.name for p in CELLS_DIR.iterdir() if (p / f"{p.name}.json").is_file())


def cells():
    """The cells this run works on: those named in $COSHIFT_CELLS (each must be a
    library cell), else every library cell."""
    chosen = os.environ.get(CELLS_ENV, "").split()
    return sorted(check_cell(c) for c in chosen) if chosen else library_cells()


def check_cell(name):
    if name not in library_cells():
        raise FlowError(f"unknown cell '{name}' (cells: {' '.join(library_cells())})")
    return name


def shared_case(name):
    """The folder ../shared/cases/NAME, or FlowError: the case an issue names
    is run from where the issue put it, never copied into the tree."""
    d = SHARED_CASES / name
    if not d.is_dir():
        raise FlowError(f"missing case {d} (../shared must lie beside the clone)")
    return d


def tool(name):
    path = shutil.which(name)
    if not path:
        raise FlowError(f"missing tool '{name}' on PATH")
    return path


def python_exe():
    """The Python with the klayout module that the kit's run_drc.py/run_lvs.py need."""
    exe = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    if not exe or not Path(exe).exists():
        raise FlowError("missing tool PYTHON_EXE (a Python with the klayout module)")
    return exe


def run(cmd, cwd=None, log=None, env=None, check=True):
    """Run a command; its output goes to `log` (a path) if given.
    Returns the CompletedProcess; on non-zero exit with check=True raises FlowError."""
    tool(cmd[0]) if os.sep not in str(cmd[0]) else None
    e = dict(os.environ, **(env or {}))
    argv = [str(c) for c in cmd]
    t0 = time.monotonic()
    if log:
        Path(log).parent.mkdir(parents=True, exist_ok=True)
        with open(log, "w") as f:
            p = subprocess.Popen(argv, cwd=cwd, env=e, stdout=f, stderr=subprocess.STDOUT,
                                 stdin=subprocess.DEVNULL)
            usage = _wait(p)
    else:
        with tempfile.TemporaryFile() as out, tempfile.TemporaryFile() as err:
            proc = subprocess.Popen(argv, cwd=cwd, env=e, stdout=out, stderr=err, stdin=subprocess.DEVNULL)
            usage = _wait(proc)
            out.seek(0)
            err.seek(0)
            p = subprocess.CompletedProcess(argv, proc.returncode, out.read().decode(errors="replace"),
                                            err.read().decode(errors="replace"))
    record_cost("run", argv, cwd, time.monotonic() - t0, usage)
    if check and p.returncode != 0:
        where = f" (log: {log})" if log else ""
        raise FlowError(f"{Path(str(cmd[0])).name} failed with exit {p.returncode}{where}")
    return p


# Cost records (flow/cost.py): one JSON line per tool run, appended to the file
# this variable names (set by tests/run.py and by flow/cost.py around build steps).
COST_LOG_ENV = "COSHIFT_COST_LOG"
COST_TAG_ENV = "COSHIFT_COST_TAG"      # the build step or gate the run belongs to


def _wait(p):
    """Wait for Popen p; its resource usage, its own descendants' included (wait4)."""
    _, status, usage = os.wait4(p.pid, 0)
    p.returncode = os.waitstatus_to_exitcode(status)
    return usage


def record_cost(kind, argv, cwd, wall, usage, cpu=None):
    """Append one record {kind, tag, argv, cwd, wall, cpu} to $COSHIFT_COST_LOG, if set.
    CPU seconds from usage (a resource.struct_rusage) or given as cpu."""
    path = os.environ.get(COST_LOG_ENV)
    if not path:
        return
    if usage is not None:
        cpu = usage.ru_utime + usage.ru_stime
    line = json.dumps({"kind": kind, "tag": os.environ.get(COST_TAG_ENV, ""), "argv": [str(a) for a in argv],
                       "cwd": str(cwd or os.getcwd()), "wall": round(wall, 3),
                       "cpu": None if cpu is None else round(cpu, 3),
                       "cores": len(os.sched_getaffinity(0))}) + "\n"
    # one write of one line with O_APPEND: parallel writers never interleave a line
    fd = os.open(path, os.O_WRONLY | os.O_APPEND | os.O_CREAT, 0o644)
    try:
        os.write(fd, line.encode())
    finally:
        os.close(fd)


def retire(*finals):
    """Remove outputs that are about to be rebuilt, so a failed rebuild leaves
    none behind to be read as current.  Call it after the inputs and tools are
    known good (bad input must change nothing)."""
    for f in finals:
        Path(f).unlink(missing_ok=True)


def fresh_dir(path):
    """An emptied run folder, kept after the run so that a log an error names
    still exists (and a stale report is never read as this run's)."""
    shutil.rmtree(path, ignore_errors=True)
    Path(path).mkdir(parents=True)
    return Path(path)


def publish(tmp, final):
    """Move a finished output into place in one step, so no half-written file
    ever carries the final name."""
    tmp, final = Path(tmp), Path(final)
    final.parent.mkdir(parents=True, exist_ok=True)
    os.replace(tmp, final)


def main_guard(fn):
    """Run a script's main(): FlowError/NoKit become one line on stderr and exit 2 / 3."""
    try:
        return fn()
    except NoKit as e:
        print(f"nokit: {e}", file=sys.stderr)
        sys.exit(3)
    except FlowError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(2)


def _check_cells(names):
    """`common.py --check-cells NAME...`: the Makefile's unknown-cell check
    (prints the same one-line message as every flow script)."""
    for n in names:
        check_cell(n)


if __name__ == "__main__":
    if sys.argv[1:2] == ["--check-cells"]:
        main_guard(lambda: _check_cells(sys.argv[2:]))
    else:
        sys.exit("usage: common.py --check-cells CELL...")
