"""One way to run ngspice for coshift: a deck in a private run folder, the
kit's .spiceinit beside it, one thread, measures parsed into a dict."""
import re
from pathlib import Path

from common import FlowError, kit, run

# Kit Liberty corners (KIT_NOTES.md); names follow the kit's Liberty naming.
# vddl / vddh are the library's supplies (cells/*/CELL.json power pins name them).
CORNERS = {
    "typ_1p20V_3p30V_25C": dict(mos="mos_tt", temp=25, vddl=1.20, vddh=3.30),
    "slow_1p08V_3p00V_125C": dict(mos="mos_ss", temp=125, vddl=1.08, vddh=3.00),
    "fast_1p32V_3p60V_m40C": dict(mos="mos_ff", temp=-40, vddl=1.32, vddh=3.60),
}
SUPPLIES = ("vddl", "vddh")

# Energy per transition is drawn over this long from the start of the input edge
# (flow/char.py and flow/bench.py alike): the slowest edge has ended by then, and
# a current-mirror node's 1/t settling tail (KIT_NOTES.md) makes any energy
# figure depend on its window, so the window is part of the figure's definition.
ENERGY_WINDOW_NS = 20.0

MEASURE_RE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.M)
# A failed .meas is reported per measure (absent from the result); anything
# else that ngspice calls an error, or an aborted analysis, fails the run.
MEASURE_ERROR_RE = re.compile(r"^\s*Error: (measure\b|no such vector)|\.meas\S* .* failed!", re.I)
FATAL_RE = re.compile(r"^\s*Error\b|Timestep too small|simulation\(s\) aborted|no simulations run", re.I)


def _fatal(line):
    return bool(FATAL_RE.search(line)) and not MEASURE_ERROR_RE.search(line)


def corner(name):
    if name not in CORNERS:
        raise FlowError(f"unknown corner '{name}' (corners: {' '.join(CORNERS)})")
    return CORNERS[name]


def voltage_range(supply):
    """(lowest, highest) voltage of a library supply over the corners."""
    vs = [c[supply] for c in CORNERS.values()]
    return min(vs), max(vs)


def header(corner_name, mismatch_seed=None):
    """Model and temperature lines for a corner; with mismatch_seed, the kit's
    mos_*_mismatch sections and `.option seed` (the one way to repeat the draws)."""
    c = corner(corner_name)
    mos = c["mos"] + ("_mismatch" if mismatch_seed is not None else "")
    seed = f".option seed={int(mismatch_seed)}\n" if mismatch_seed is not None else ""
    return (f".lib cornerMOSlv.lib {mos}\n"
            f".lib cornerMOShv.lib {mos}\n"
            f".temp {c['temp']}\n" + seed)


def simulate(deck, run_dir, name="deck"):
    """Write `deck` (full netlist text with a .control block that prints
    `meas` results) into run_dir, run ngspice in batch mode with one thread,
    return {measure: float}. A failed measure is absent from the dict."""
    k = kit()
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    init = (k / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (run_dir / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    path = run_dir / f"{name}.sp"
    path.write_text(deck)
    log = run_dir / f"{name}.log"
    p = run(["ngspice", "-b", path.name], cwd=run_dir, log=log,
            env={"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}, check=False)
    text = log.read_text(errors="replace")
    fatal = [ln.strip() for ln in text.splitlines() if _fatal(ln)]
    if p.returncode != 0 or fatal:
        why = fatal[0] if fatal else f"exit {p.returncode}"
        raise FlowError(f"ngspice failed on {path}: {why} (log: {log})")
    return {m.group(1).lower(): float(m.group(2)) for m in MEASURE_RE.finditer(text)}
