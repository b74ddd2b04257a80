"""The cross-check's own simulation: corner from its name, one operating-point
deck per cell and one transient deck per input slew holding every load asked
for at that slew (two instances a point, each with its own supplies so that
their currents stay apart), its own ngspice runner, waveforms written by
`wrdata` and measured here (crossings on the cubic through the neighbouring
points, integrals by trapezoid over the simulator's own time points).

The definitions (restated, not imported): input a linear ramp rail to rail of
its own supply, 0-100 % in slew/0.6, from T0 = 1 ns; every instance starts from
the DC operating point; delay 50 % in -> 50 % out, transition 20-80 % of the
output's supply; energy per supply over T0..T0+W (W = 20 ns) with the settled
static currents removed before and after the input's 50 % crossing."""
import contextlib
import fcntl
import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from common import BUILD, FlowError, kit, record_cost

T0 = 1e-9                 # s, start of the input ramp
WINDOW = 20e-9            # s, energy and charge window after T0
TSTOP = T0 + WINDOW


@dataclass(frozen=True)
class Steps:
    """ngspice's step control of this path's transients."""
    tmax: float               # s, largest step
    reltol: float
    chgtol: float             # C; the default 1e-14 lets fF nodes take long steps
    trtol: float

    def control(self, tend):
        """.control lines that set the options and run the transient to tend."""
        return [f"option reltol={self.reltol:g} chgtol={self.chgtol:g} trtol={self.trtol:g}",
                f"tran {self.tmax / 2:.9g} {tend:.9g} 0 {self.tmax:.9g}"]

    def tend(self):
        """Stop time: a fraction of a step past the window (ngspice 45 ends in
        "Timestep too small" when the stop is a whole number of tmax steps, as
        21 ns and 21.1 ns at 2 ps did); the window's end is interpolated."""
        return TSTOP + 3.35 * self.tmax


# Step control, chosen against fixed 0.25 ps references (REFERENCE) on all three
# cells at typ and slow, fastest and slowest slew (smallest and largest load) and
# the bench point (tests/xcheck/accuracy.py prints the table): worst errors delays
# 0.003 %, transitions 0.040 %, energies 0.01 % (9.3 aJ), input charge 0.002 %, at a
# fifth of the CPU time of a fixed 2 ps step, one deck a point.  trtol 1 left transitions 0.09 % off;
# reltol 1e-5 cannot be used (see START_MATCH_I); a 10 or 20 ps ceiling gains nothing.
STEPS = Steps(tmax=50e-12, reltol=1e-4, chgtol=1e-20, trtol=0.3)
REFERENCE = Steps(tmax=0.25e-12, reltol=1e-4, chgtol=1e-20, trtol=1)
OP_RELTOL = 1e-5       # ngspice reltol of the operating point (see _deck)
RAMP_PER_SLEW = 1 / 0.6   # 0-100 % ramp time per 20-80 % slew
DELAY_PCT = 50.0
SLEW_LOW_PCT, SLEW_HIGH_PCT = 20.0, 80.0
SWING_MARGIN = 0.10       # full swing: within 10 % of the rail
START_MATCH_V = 1e-3      # tran's first point must be the op (V)
# ... and its supply currents the op deck's (relative, absolute A): in a deck of 18
# instances ngspice's operating point at reltol 1e-5 returned non-solutions (uA from
# VDDH where lsup_fb_x1 holds 0.92 pA), and a transient started from one of them
# moved a delay by 2.6 %; at 1e-4 every instance of a state agrees within 0.3 %.
START_MATCH_I = (0.01, 1e-12)
SLOTS = 2                 # ngspice runs at once from this path, machine-wide
SLOT_POLL_S = 0.05        # s between looks for a free slot
DIGITS = 15               # digits ngspice writes (numdgt)
CROSSING_BISECTIONS = 50  # halvings of a step to place a crossing (50 ps / 2^50: below a
                          # double's resolution of a time near 20 ns)

PROCESS_MODELS = {"typ": "mos_tt", "slow": "mos_ss", "fast": "mos_ff"}
CORNER_RE = re.compile(r"^(typ|slow|fast)_(\d+p\d+)V_(\d+p\d+)V_(m?\d+)C$")
GROUND = "VSS"


def corner(name):
    """{'name', 'model', 'temp', 'supplies': {VDD, VDDH, VSS}} from a corner name
    such as typ_1p20V_3p30V_25C (first voltage VDD, second VDDH, m40C = -40 C)."""
    m = CORNER_RE.match(name)
    if not m:
        raise FlowError(f"corner name '{name}' is not PROC_<v>V_<v>V_<t>C with PROC typ, slow or fast")
    volts = [float(v.replace("p", ".")) for v in m.group(2, 3)]
    temp = float(m.group(4).replace("m", "-"))
    return {"name": name, "model": PROCESS_MODELS[m.group(1)], "temp": temp,
            "supplies": {"VDD": volts[0], "VDDH": volts[1], GROUND: 0.0}}


# ---------------------------------------------------------------- netlist
def subckt_ports(netlist, subckt):
    """Port names of `.subckt subckt` in the netlist file, in order."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FlowError(f"missing netlist {netlist}")
    text = re.sub(r"\n\s*\+", " ", netlist.read_text(errors="replace"))
    for line in text.splitlines():
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == subckt.lower():
            ports = []
            for t in tok[2:]:
                if "=" in t or t.lower() == "params:":
                    break
                ports.append(t)
            return ports
    raise FlowError(f"no .subckt {subckt} in {netlist}")


# ---------------------------------------------------------------- ngspice
@contextlib.contextmanager
def _slot():
    """Hold one of SLOTS lock files, so at most SLOTS of our ngspice runs go at once
    (machine-wide; threads of one process each hold their own)."""
    lockdir = BUILD / "locks"
    lockdir.mkdir(parents=True, exist_ok=True)
    handles = [open(lockdir / f"xcheck_ngspice.{i}", "w") for i in range(SLOTS)]
    try:
        while True:
            for f in handles:
                try:
                    fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    break
                except BlockingIOError:
                    pass
            else:
                time.sleep(SLOT_POLL_S)
                continue
            break
        yield
    finally:
        for f in handles:
            f.close()


FATAL_RE = re.compile(r"^\s*(Error|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                      r"no such vector|can't find|could not find|unknown subckt|singular matrix",
                      re.I | re.M)


def run_ngspice(deck, run_dir, name, outputs):
    """Run `deck` in batch mode in run_dir (kit .spiceinit, one thread); the files
    named in `outputs` must appear.  Returns the log path; FlowError otherwise."""
    k = kit()
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    init = (k / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (run_dir / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    path, log = run_dir / f"{name}.sp", run_dir / f"{name}.log"
    path.write_text(deck)
    for out in outputs:
        (run_dir / out).unlink(missing_ok=True)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with _slot(), open(log, "w") as f:
        t0 = time.monotonic()
        try:
            p = subprocess.Popen(["ngspice", "-b", path.name], cwd=run_dir, env=env, stdout=f,
                                 stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise FlowError("missing tool 'ngspice' on PATH") from None
        _, status, usage = os.wait4(p.pid, 0)        # this run's own CPU time, for the cost records
        p.returncode = os.waitstatus_to_exitcode(status)
        record_cost("run", p.args, run_dir, time.monotonic() - t0, usage)
    text = log.read_text(errors="replace")
    # the first fatal line, from the match on (progress output can precede it on its line)
    bad = next((ln[m.start():].strip()[:160] for ln in text.splitlines()
                for m in [FATAL_RE.search(ln)] if m), None)
    missing = [o for o in outputs if not (run_dir / o).is_file() or (run_dir / o).stat().st_size == 0]
    if p.returncode != 0 or bad or missing:
        why = (bad if bad else f"exit {p.returncode}" if p.returncode
               else f"no {missing[0]} written")
        raise FlowError(f"ngspice failed on {path}: {why} (log: {log})")
    return log


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames:
    {name: [floats]} for the vectors `names` in the order they were asked for
    (the first column, the scale, is returned as 'scale')."""
    lines = Path(path).read_text().split("\n")
    head = lines[0].split()
    if len(head) != len(names) + 1:
        raise FlowError(f"{path}: {len(head) - 1} columns, expected {len(names)} ({' '.join(names)})")
    cols = [[] for _ in head]
    for ln in lines[1:]:
        vals = ln.split()
        if not vals:
            continue
        if len(vals) != len(head):
            raise FlowError(f"{path}: a row of {len(vals)} values, expected {len(head)}")
        for c, v in zip(cols, vals):
            c.append(float(v))
    return dict(zip(["scale"] + list(names), cols))


# ---------------------------------------------------------------- waveform measurement
def _cubic_root(t, y, k, level):
    """Where the cubic through the points k-1..k+2 passes level inside [t[k], t[k+1]]
    (bisection: y[k] and y[k+1] lie on either side of it)."""
    ts, ys = t[k - 1:k + 3], y[k - 1:k + 3]

    def f(x):
        total = 0.0
        for i, (ti, yi) in enumerate(zip(ts, ys)):
            w = yi
            for j, tj in enumerate(ts):
                if j != i:
                    w *= (x - tj) / (ti - tj)
            total += w
        return total - level
    lo, hi = t[k], t[k + 1]
    below = y[k] < level
    for _ in range(CROSSING_BISECTIONS):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if (f(mid) < 0) == below else (lo, mid)
    return (lo + hi) / 2


def crossings(t, y, level):
    """[(time, +1 rising | -1 falling)] where y passes `level`: on the cubic through
    the two points either side (the simulator's steps are not small against the
    waveform's curvature at the 20 % and 80 % points; a straight line between two
    points moved fast transitions by up to 0.25 % at 1e-4 reltol), or a straight
    line at the ends of the waveform and between coincident or equal points."""
    out = []
    for k in range(len(t) - 1):
        a, b = y[k] - level, y[k + 1] - level
        if (a < 0) != (b < 0):
            if 0 < k < len(t) - 2 and len(set(t[k - 1:k + 3])) == 4:
                tc = _cubic_root(t, y, k, level)
            else:
                tc = t[k] + (t[k + 1] - t[k]) * a / (a - b)
            out.append((tc, 1 if b >= 0 else -1))
    return out


def value_at(t, y, x):
    """y at time x, linearly interpolated (x within t)."""
    for k in range(len(t) - 1):
        if t[k] <= x <= t[k + 1]:
            if t[k + 1] == t[k]:
                return y[k + 1]
            return y[k] + (y[k + 1] - y[k]) * (x - t[k]) / (t[k + 1] - t[k])
    raise ValueError(f"time {x} outside the waveform")


def integral(t, y, a, b):
    """Trapezoid integral of y over [a, b] on the simulator's points, ends interpolated."""
    pts = [(a, value_at(t, y, a))] + [(tk, yk) for tk, yk in zip(t, y) if a < tk < b] \
        + [(b, value_at(t, y, b))]
    return sum((t2 - t1) * (y1 + y2) / 2 for (t1, y1), (t2, y2) in zip(pts, pts[1:]))


def window_crossings(t, y, level):
    """crossings() inside the measurement window T0..TSTOP."""
    return [(tc, d) for tc, d in crossings(t, y, level) if T0 <= tc <= TSTOP]


def last_crossing(t, y, level, direction):
    """The last crossing of `level` in `direction` inside the window, or None."""
    times = [tc for tc, d in window_crossings(t, y, level) if d == direction]
    return times[-1] if times else None


# ---------------------------------------------------------------- the deck
EDGES = ("rise", "fall")      # input edges; instance prefix: edge letter + point number


def _prefix(edge, k):
    return f"{edge[0]}{k}"


def _node(prefix, pin):
    return f"{prefix}_{pin.lower()}"


def _source(prefix, pin):
    return f"v{prefix}_{pin.lower()}"


def _deck(netlist, subckt, order, ports, inp, out, supplies, in_supply, c, points, steps):
    """Deck text and the vectors it writes: with steps, the transient, per point k of
    points [(slew s, load F)] a rising-input and a falling-input instance; without
    (points None), the operating point of one instance per input state (input low
    as the rising instance rests, high as the falling one)."""
    theirs = {v: k for k, v in ports.items()}
    vin = supplies[in_supply]
    lines = [f"* xcheck {subckt}, {'operating point' if points is None else f'{len(points)} points'}, "
             f"{c['name']}", f".include \"{Path(netlist).resolve()}\"",
             f".lib cornerMOSlv.lib {c['model']}", f".lib cornerMOShv.lib {c['model']}",
             f".temp {c['temp']:g}"]
    prefixes = []
    for k, (slew, load) in enumerate(points or [(0.0, 0.0)]):
        ramp = slew * RAMP_PER_SLEW
        for edge in EDGES:
            p = _prefix(edge, k)
            prefixes.append(p)
            start, end = (0.0, vin) if edge == "rise" else (vin, 0.0)
            for pin, volts in supplies.items():
                lines.append(f"{_source(p, pin)} {_node(p, pin)} 0 {volts:.9g}")
            if points is None:
                lines.append(f"{_source(p, inp)} {_node(p, inp)} 0 {start:.9g}")
            else:
                lines.append(f"* point {k}: slew {slew:.6g} s, load {load:.6g} F, input {edge}s")
                lines.append(f"{_source(p, inp)} {_node(p, inp)} 0 PWL(0 {start:.9g} {T0:.9g} "
                             f"{start:.9g} {T0 + ramp:.9g} {end:.9g})")
                lines.append(f"c{p}_load {_node(p, out)} 0 {load:.9g}")
            lines.append(f"x{p} " + " ".join(_node(p, theirs[port]) for port in order) + f" {subckt}")
    currents = [f"i({_source(p, pin)})" for p in prefixes for pin in [inp] + list(supplies)]
    lines += [".control", f"set numdgt={DIGITS}", "set wr_singlescale", "set wr_vecnames"]
    if points is None:
        # reltol OP_RELTOL: at ngspice's default 1e-3 a mirror gate held by fA currents
        # leaves the supply current 0.1-0.2 % short of converged (fb-type cells)
        vecs = [f"v({_node(p, out)})" for p in prefixes] + currents
        lines += [f"option reltol={OP_RELTOL:g}", "op", "wrdata op.dat " + " ".join(vecs)]
    else:
        vecs = [f"v({_node(p, pin)})" for p in prefixes for pin in (inp, out)] + currents
        lines += steps.control(steps.tend()) + ["wrdata tran.dat " + " ".join(vecs)]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), vecs


def _edge(edge, t, w, start, p, inp, out, supplies, in_supply, out_supply, before, after):
    """Measurements of one instance (input edge `edge`) from its waveforms w; start:
    the output's operating-point level before the edge."""
    vin, vout = supplies[in_supply], supplies[out_supply]
    direction = 1 if edge == "rise" else -1
    t50 = last_crossing(t, w[f"v({_node(p, inp)})"], vin * DELAY_PCT / 100, direction)
    x = w[f"v({_node(p, out)})"]
    out50 = window_crossings(t, x, vout * DELAY_PCT / 100)
    res = {"out_edge": None, "delay": None, "transition": None, "full_swing": False}
    if out50:
        t_out, d_out = out50[-1]
        res["out_edge"] = "rise" if d_out > 0 else "fall"
        res["delay"] = t_out - t50
        lo, hi = (vout * SLEW_LOW_PCT / 100, vout * SLEW_HIGH_PCT / 100)
        first, second = (lo, hi) if d_out > 0 else (hi, lo)
        t1 = last_crossing(t, x, first, d_out)
        t2 = last_crossing(t, x, second, d_out)
        if t1 is not None and t2 is not None:
            res["transition"] = t2 - t1
        end = value_at(t, x, TSTOP)
        rail, other = (vout, 0.0) if d_out > 0 else (0.0, vout)
        res["full_swing"] = (abs(end - rail) <= SWING_MARGIN * vout
                             and abs(start - other) <= SWING_MARGIN * vout)
    res["energy"] = {}
    for pin, volts in supplies.items():
        if volts == 0:
            continue
        i = [-v for v in w[f"i({_source(p, pin)})"]]
        q = integral(t, i, T0, TSTOP) - before[pin] * (t50 - T0) - after[pin] * (TSTOP - t50)
        res["energy"][pin] = volts * q
    res["charge_in"] = integral(t, [-v for v in w[f"i({_source(p, inp)})"]], T0, TSTOP)
    return res


def measure_points(netlist, subckt, ports, inp, out, in_supply, out_supply, corner_name,
                   points, run_dir, steps=STEPS):
    """Simulate (slew ns, load pF) points of a one-input cell, both input edges
    each, in one deck.

    ports maps our pin names (inp, out and the supplies VDD, VDDH, VSS) to the
    subckt's port names; the port set of the subckt must be exactly these.
    Returns {(slew ns, load pF): result} with result (SI units):
      {'rise'|'fall': {'out_edge': 'rise'|'fall'|None, 'delay': s, 'transition': s,
                       'energy': {supply: J}, 'charge_in': C, 'full_swing': bool},
       'static': {'lo'|'hi': {supply: A delivered}}, 'level': {'lo'|'hi': V},
       'log': path}
    'rise' is the input-rising edge; energies are the totals drawn (no 1/2 C V^2 removed)."""
    c = corner(corner_name)
    order = subckt_ports(netlist, subckt)
    if sorted(order) != sorted(ports.values()) or len(set(ports.values())) != len(ports):
        raise FlowError(f"{netlist}: .subckt {subckt} ports {' '.join(order)} are not "
                        f"{' '.join(sorted(ports.values()))}")
    pins = [pn for pn in ports if pn not in (inp, out)]
    unknown = [pn for pn in pins if pn not in c["supplies"]]
    if unknown or in_supply not in pins or out_supply not in pins:
        raise FlowError(f"{subckt}: supplies {' '.join(pins)} / {in_supply} / {out_supply} "
                        f"are not among {' '.join(c['supplies'])}")
    points = list(dict.fromkeys(points))
    if not points:
        raise FlowError(f"{subckt}: no point to simulate")
    supplies = {pn: c["supplies"][pn] for pn in pins}
    si = [(slew * 1e-9, load * 1e-12) for slew, load in points]
    args = (netlist, subckt, order, ports, inp, out, supplies, in_supply, c)
    text, op_vecs = _deck(*args, None, None)
    run_ngspice(text, run_dir, "op", ["op.dat"])
    op = {k: v[0] for k, v in read_wrdata(Path(run_dir) / "op.dat", op_vecs).items()}
    # the op deck's instances: input low (as a rising instance rests) and high
    op_of = {"lo": _prefix("rise", 0), "hi": _prefix("fall", 0)}
    static = {st: {pn: -op[f"i({_source(p, pn)})"] for pn in supplies} for st, p in op_of.items()}
    level = {st: op[f"v({_node(p, out)})"] for st, p in op_of.items()}
    # One transient per slew: instances whose inputs move together share the steps their
    # edges need (one deck of all points cost 1.8x the time of these: every instance
    # took every other one's steps).
    slews = sorted({sl for sl, _ in si})
    groups = [[k for k, (sl, _) in enumerate(si) if sl == x] for x in slews]

    def run(n):
        text, vecs = _deck(*args, [si[k] for k in groups[n]], steps)
        folder = Path(run_dir) / f"slew{n}"
        log = run_ngspice(text, folder, "xcheck", ["tran.dat"])
        w = read_wrdata(folder / "tran.dat", vecs)
        t = w["scale"]
        if t[-1] < TSTOP or t[0] != 0:
            raise FlowError(f"transient ran {t[0]}..{t[-1]} s, not 0..{steps.tend()} s (log: {log})")
        return w, log
    with ThreadPoolExecutor(max_workers=SLOTS) as pool:
        runs = list(pool.map(run, range(len(groups))))
    results = {}
    for n, (w, log) in enumerate(runs):
        t = w["scale"]
        for k, index in enumerate(groups[n]):
            point = points[index]
            results[point] = _point(w, t, k, point, log, static, level, inp, out, supplies, in_supply,
                                    out_supply, subckt)
    return {p: results[p] for p in points}


def _point(w, t, k, point, log, static, level, inp, out, supplies, in_supply, out_supply, subckt):
    """The result of point k of a transient deck (see measure_points): both instances
    must start at the op deck's state (output level and supply currents)."""
    state = {"rise": "lo", "fall": "hi"}          # the state each instance rests in
    rel, floor = START_MATCH_I
    pre = {e: _prefix(e, k) for e in EDGES}
    result = {"static": static, "level": level, "log": str(log)}
    for e, p in pre.items():
        v0 = w[f"v({_node(p, out)})"][0]
        i0 = {pn: -w[f"i({_source(p, pn)})"][0] for pn in supplies}
        off = [pn for pn, i in i0.items() if abs(i - static[state[e]][pn]) > rel * abs(i) + floor]
        if abs(v0 - level[state[e]]) > START_MATCH_V or off:
            raise FlowError(f"{subckt}: the transient of the {e} instance at {point} does not start "
                            f"at the operating point (output {v0:.4g} V vs {level[state[e]]:.4g} V"
                            + "".join(f", {pn} {i0[pn]:.4g} A vs {static[state[e]][pn]:.4g} A" for pn in off)
                            + f"; log: {log})")
        before, after = (static["lo"], static["hi"]) if e == "rise" else (static["hi"], static["lo"])
        result[e] = _edge(e, t, w, level[state[e]], p, inp, out, supplies, in_supply, out_supply,
                          before, after)
    return result


def measure_edges(netlist, subckt, ports, inp, out, in_supply, out_supply, corner_name,
                  slew_ns, load_pf, run_dir, steps=STEPS):
    """measure_points() for one (slew ns, load pF) point: its result."""
    return measure_points(netlist, subckt, ports, inp, out, in_supply, out_supply, corner_name,
                          [(slew_ns, load_pf)], run_dir, steps)[slew_ns, load_pf]
