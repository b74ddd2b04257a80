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
# What an edge still draws after the window is reported beside it (flow/report.py,
# issue 24): from the window's end to TAIL_NS after the edge starts, and over its
# last decade (TAIL_NS / 10 to TAIL_NS), the settled static current taken out.
TAIL_NS = 100000.0

# The reference documents' pulse (000_*.txt, LC.FIG3: PULSE(0 V 5n 1n 1n 4n 10n),
# 50 ns, 5 fF): the report bench (flow/bench.py) and the bench-point deck of the
# Liberty (flow/char.py) both drive one instance with it; V is the input's supply.
PULSE_DELAY_NS, PULSE_RAMP_NS, PULSE_WIDTH_NS, PULSE_PERIOD_NS = 5.0, 1.0, 4.0, 10.0
PULSE_STOP_NS = 50.0
PULSE_LOAD_PF = 0.005


def pulse_source(name, node, volts):
    """The documents' pulse from 0 to `volts` as an ideal source on `node`."""
    return (f"{name} {node} 0 PULSE(0 {volts} {PULSE_DELAY_NS:g}n {PULSE_RAMP_NS:g}n {PULSE_RAMP_NS:g}n "
            f"{PULSE_WIDTH_NS:g}n {PULSE_PERIOD_NS:g}n)")


def ramp_source(name, node, v0, v1, start_ns, ramp_ns):
    """An ideal source holding v0 until start_ns, then a linear ramp to v1 over ramp_ns."""
    return f"{name} {node} 0 PWL(0 {v0} {start_ns:.6g}n {v0} {start_ns + ramp_ns:.6g}n {v1})"


class Transient:
    """ngspice's transient settings: options, the step printed on the .tran line and its ceiling."""
    def __init__(self, label, options, step_ns, tmax_ns):
        self.label, self.options, self.step_ns, self.tmax_ns = label, options, step_ns, tmax_ns

    def lines(self, stop_ns, waves=(), wave_file=None):
        """The .option and analysis lines of a run to stop_ns; with `waves`
        (vector names), a .control block runs the analysis (once) and writes them
        to wave_file (wrdata: time and value columns per vector)."""
        tran = f"{self.step_ns:g}n {stop_ns:.6g}n 0 {self.tmax_ns:g}n"
        opt = [f".option {self.options}"]
        if not waves:
            return opt + [f".tran {tran}"]
        return opt + [".control", f"tran {tran}", f"wrdata {wave_file} {' '.join(waves)}", ".endc"]


# The flow's transients (flow/char.py, flow/bench.py): ngspice's own step control
# with tolerances for fF nodes and fA currents.  The default chgtol (1e-14 C) is
# larger than a whole edge's charge here, and the default trtol (7) and reltol
# (1e-3) left transitions 20-50 % off.  reltol stays at 1e-4: at 2e-5 and below a
# 12-instance operating point of lsup_fb_x1 no longer converges directly and
# gmin / source stepping lands on another DC solution (char.py checks the
# transient's operating point against its leakage deck).  Measured against
# REFERENCE by flow/accuracy.py (make accuracy; README keeps its table).
STEP_CONTROL = Transient("step control", "reltol=1e-4 trtol=0.1 chgtol=1e-20", 0.01, 0.1)
# The reference: a fixed 0.25 ps step, tolerances tighter than STEP_CONTROL's (make accuracy only).
REFERENCE = Transient("0.25 ps fixed", "reltol=3e-5 chgtol=1e-20", 0.00025, 0.00025)
# ngspice ends in "Timestep too small" at a stop time that is a whole number of
# steps (KIT_NOTES.md): every run goes this little past its last measure.
STOP_MARGIN_NS = 0.1013

# Long transients (flow/report.py: an input level held for seconds, an edge's tail
# over 100 us): Gear integration (the trapezoidal rule rang by +-0.9 nA step to step
# on pA currents, KIT_NOTES.md), abstol 1e-15 A for pA currents, and a step ceiling
# of the run's length / LONG_STEPS (a count, not seconds).  The tail needs chgtol
# 1e-20 (at the default 1e-14 C lsup_cm_x1's VDDH tail came out 2.3 % low); a hold
# with it ended in "Timestep too small" at the input ramp under a 0.1-10 ms
# ceiling, and a held current needs no edge charge, so the hold keeps the default.
# Measured against finer steps in README.md ("Held input", "Energy per edge").
LONG_STEPS = 1000
HOLD = "method=gear reltol=1e-4 trtol=0.1 abstol=1e-15"
TAIL = HOLD + " chgtol=1e-20"
LONG_MARGIN = 1.3e-4


def long_transient(options, length_ns):
    """(Transient, stop ns) of a run whose last measure lies at length_ns: `options`
    (HOLD or TAIL), the step ceiling length_ns / LONG_STEPS, the stop LONG_MARGIN past it
    (a margin of STOP_MARGIN_NS would vanish in the printed stop time of a long run)."""
    return (Transient(f"long, {LONG_STEPS} steps", options, STEP_CONTROL.step_ns, length_ns / LONG_STEPS),
            length_ns * (1 + LONG_MARGIN))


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
    return models(c["mos"], c["temp"], mismatch_seed is not None, mismatch_seed)


def models(mos, temp, mismatch=False, seed=None):
    """Model and temperature lines for one of the kit's MOS sections (mos_tt,
    mos_ss, mos_ff, mos_sf, mos_fs) at `temp` C; with `mismatch` its _mismatch
    section, and with `seed` also `.option seed` (see header())."""
    mos += "_mismatch" if mismatch else ""
    return (f".lib cornerMOSlv.lib {mos}\n"
            f".lib cornerMOShv.lib {mos}\n"
            f".temp {temp}\n" + (f".option seed={int(seed)}\n" if seed is not None else ""))


def simulate(deck, run_dir, name="deck"):
    """Write `deck` (full netlist text with .meas lines or a .control block that
    prints results) into run_dir, run ngspice in batch mode with one thread,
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


def wave_file(name):
    """The file simulate(deck, run_dir, name)'s Transient.lines(waves=...) writes into run_dir."""
    return f"{name}.wave"


def read_waves(run_dir, name, waves):
    """{vector: [(t s, value), ...]} written by the run `name` in run_dir (its
    deck from Transient.lines(waves=waves, wave_file=wave_file(name)))."""
    path = Path(run_dir) / wave_file(name)
    rows = []
    try:
        for ln in path.read_text().splitlines():
            if ln.strip():
                rows.append([float(x) for x in ln.split()])
    except (OSError, ValueError) as e:
        raise FlowError(f"unreadable waveform {path}: {e} (log: {Path(run_dir) / (name + '.log')})") from None
    if not rows or any(len(r) != 2 * len(waves) for r in rows):
        raise FlowError(f"waveform {path}: want {2 * len(waves)} columns on every row "
                        f"(log: {Path(run_dir) / (name + '.log')})")
    return {w: [(r[2 * k], r[2 * k + 1]) for r in rows] for k, w in enumerate(waves)}


def crossings(points, level):
    """[(t s, "1" rising / "0" falling)]: every crossing of `level` by a sampled
    waveform, in time order, each at the linear interpolation between the two
    points around it (a point exactly at the level counts as above it)."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 >= level) != (v1 >= level):
            found.append((t0 + (level - v0) / (v1 - v0) * (t1 - t0), "1" if v1 >= level else "0"))
    return found
