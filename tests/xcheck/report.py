"""The cross-check of the reports' new figures (lowest working VDDL, Monte-Carlo
mismatch, energy estimates) on this path's own decks, reader and parser; it
imports nothing from flow/ (the cell's definition is read with json.load).

Definitions restated:
  works at VDDL v (slow corner, VDDH at its slow value): both settled edges
    (sim.measure_edges at a corner named with v) give the right output edge with
    full swing, and one instance on the documents' pulse (PULSE(0 v 5n 1n 1n 4n 10n),
    5 fF) sits within 10 % of the right rail 4 ns after every input edge and at 4 ns.
  Monte-Carlo sample: the same pulse deck at VDDL 0.9 V with the kit's mismatch
    sections and seed N (`setseed N`: the draws of `.option seed=N`), ONE instance of
    the cell; it fails when a sample is off or a delay (first rise, first fall of the
    input) is not found.
  estimates: F7's alpha C V^2 and short-circuit energy per cycle (flow/estimate.py's
    docstring, restated in the report), recomputed from the extracted netlist."""
import functools
import json
import re
from pathlib import Path

from common import BUILD, ROOT, FlowError, kit

from . import sim

PULSE = (5e-9, 1e-9, 1e-9, 4e-9, 10e-9)     # delay, rise, fall, width, period
PULSE_STOP = 50e-9
PULSE_STEP = 10e-12
SAMPLE_AFTER = 4e-9
LOAD = 5e-15
MC_VDDL = 0.9
GRID = 0.01
SUPPLY_OF = {"vddl": "VDD", "vddh": "VDDH"}   # the definition's supplies -> sim.corner()'s names
SWING = 0.10
VGS_FRAC = (0.375, 0.5)


def definition(cell):
    path = ROOT / "cells" / cell / f"{cell}.json"
    if not path.is_file():
        raise FlowError(f"no cell definition {path}")
    return json.loads(path.read_text())


class Column:
    """A report column: our cell (extracted netlist, our GDS) or its kit cell (the kit's)."""
    def __init__(self, cell, of_kit):
        d = definition(cell)
        pins = {p["name"]: p for p in d["pins"]}
        self.inp = next(n for n, p in pins.items() if p["direction"] == "input")
        self.out = next(n for n, p in pins.items() if p["direction"] == "output")
        self.invert = {self.inp: False, f"!{self.inp}": True}.get(pins[self.out]["function"].replace(" ", ""))
        if self.invert is None:
            raise FlowError(f"{cell}: the cross-check handles a buffer or an inverter, not "
                            f"{pins[self.out]['function']}")
        names = {n: n for n in pins}
        if of_kit:
            self.name = d["kit_cell"]["name"]
            lib = d["kit_cell"]["library"]
            self.netlist = kit() / "libs.ref" / lib / "spice" / f"{lib}.spi"
            self.gds = kit() / "libs.ref" / lib / "gds" / f"{lib}.gds"
            names = d["kit_cell"]["pins"]
        else:
            self.name = cell
            self.netlist = BUILD / "pex" / f"{cell}.spice"
            self.gds = BUILD / "gds" / f"{cell}.gds"
        # sim.measure_edges' pin names: input, output, VDD, VDDH, VSS -> subckt ports
        self.ports = {self.inp: names[self.inp], self.out: names[self.out]}
        for n, p in pins.items():
            if p["direction"] == "power":
                self.ports[SUPPLY_OF[p["supply"]]] = names[n]
            elif p["direction"] == "ground":
                self.ports["VSS"] = names[n]
        self.in_supply = SUPPLY_OF[pins[pins[self.inp]["related_power"]]["supply"]]
        self.out_supply = SUPPLY_OF[pins[pins[self.out]["related_power"]]["supply"]]


def corner_name(base, vdd):
    """A sim.corner() name with VDD replaced: slow_1p08V_3p00V_125C, 0.62 -> slow_0p62V_3p00V_125C."""
    parts = base.split("_")
    parts[1] = f"{vdd:.2f}".replace(".", "p") + "V"
    return "_".join(parts)


# ---------------------------------------------------------------- the pulse deck
def pulse(col, corner, run_dir, seed=None):
    """One instance on the pulse: {'samples': [(t, input, v)], 'delays': {rise, fall}, 'vout'}."""
    return pulses(col, corner, run_dir, [seed])[seed]


def pulses(col, corner, run_dir, seeds, stop=PULSE_STOP):
    """pulse() of each Monte-Carlo seed of `seeds` (or [None]: the models without
    mismatch), all in ONE ngspice run, simulated to `stop`: the circuit is written
    once and sourced again per seed after `setseed N`, which seeds ngspice's generator
    as `.option seed=N` does in a deck of its own before the netlist's parameters are
    drawn (the same draws: measured equal on seeds 1-3 of the kit cell).  One run
    saves ngspice's start per seed (50 seeds to SHORT_STOP: 10.9 core-s in one run,
    21.5 in 50).  Samples and delays whose window ends after `stop` are left out."""
    c = sim.corner(corner)
    s = c["supplies"]
    vin, vout = s[col.in_supply], s[col.out_supply]
    mismatch = seeds != [None]
    model = c["model"] + ("_mismatch" if mismatch else "")
    order = sim.subckt_ports(col.netlist, col.name)
    net = {port: pin for pin, port in col.ports.items()}
    node = {col.inp: "in", col.out: "out", "VSS": "0", "VDD": "vdd", "VDDH": "vddh"}
    d, r, f, w, per = PULSE
    circuit = [f"* xcheck pulse {col.name} {corner}", f'.include "{Path(col.netlist).resolve()}"',
               f".lib cornerMOSlv.lib {model}", f".lib cornerMOShv.lib {model}", f".temp {c['temp']:g}",
               f"vvdd vdd 0 {s['VDD']:.9g}", f"vvddh vddh 0 {s['VDDH']:.9g}",
               f"vin in 0 PULSE(0 {vin:.9g} {d:.9g} {r:.9g} {f:.9g} {w:.9g} {per:.9g})",
               "xdut " + " ".join(node[net[p]] for p in order) + f" {col.name}", f"cload out 0 {LOAD:.9g}",
               ".end", ""]
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "pulse.cir").write_text("\n".join(circuit))
    lines = [f"* xcheck pulse {col.name} {corner}, seeds {' '.join(map(str, seeds))}", ".control",
             f"set numdgt={sim.DIGITS}", "set wr_singlescale", "set wr_vecnames"]
    for k, seed in enumerate(seeds):
        if mismatch:
            lines.append(f"setseed {int(seed)}")
        lines += ["source pulse.cir" if k == 0 else "mc_source",
                  f"tran {PULSE_STEP:.9g} {stop:.9g} 0 {PULSE_STEP:.9g}", f"wrdata pulse_{seed}.dat v(in) v(out)"]
    lines += ["quit", ".endc", ".end", ""]
    sim.run_ngspice("\n".join(lines), run_dir, "pulse", [f"pulse_{seed}.dat" for seed in seeds])
    edges = [d + k * per / 2 for k in range(round((PULSE_STOP - d) / (per / 2)))]
    times = [d - 1e-9] + [e + SAMPLE_AFTER for e in edges if e + SAMPLE_AFTER <= stop]
    out = {}
    for seed in seeds:
        wv = sim.read_wrdata(run_dir / f"pulse_{seed}.dat", ["v(in)", "v(out)"])
        t, a, x = wv["scale"], wv["v(in)"], wv["v(out)"]
        samples = [(tt, sum(1 for e in edges if e <= tt) % 2, sim.value_at(t, x, tt)) for tt in times]
        delays = {}
        for edge, k, direction in (("rise", 0, 1), ("fall", 1, -1)):
            if edges[k] + per / 2 > stop:
                continue
            tin = [tc for tc, dd in sim.crossings(t, a, vin / 2) if dd == direction and tc >= edges[k]]
            tout = [tc for tc, _ in sim.crossings(t, x, vout / 2) if tc >= edges[k]]
            delays[edge] = tout[0] - tin[0] if tin and tout and tout[0] < edges[k] + per / 2 else None
        out[seed] = {"samples": samples, "delays": delays, "vout": vout}
    return out


# The first rise's and the first fall's delay windows (half a period each) and the
# samples in them end here, 0.2 ns on.
SHORT_STOP = PULSE[0] + PULSE[4] + 0.2e-9


def mc_results(col, corner, run_dir, seeds):
    """{seed: (passes, delay rise, delay fall)} of Monte-Carlo seeds at `corner` (the
    slow corner named with VDDL MC_VDDL): every seed first to SHORT_STOP; a problem
    there (a sample off, a delay not found in its window) decides a failing seed, its
    delays measured, and only the other seeds run the full pulse.  Each step is
    sim.SLOTS pulses() runs at once, the seeds dealt in turn.  A failing seed costs a
    third of a full pulse (0.22 against 0.63 core-s for the kit cell), a passing one
    1.35 times."""
    from concurrent.futures import ThreadPoolExecutor
    run_dir = Path(run_dir)

    def runs(what, todo, stop):
        """pulses() of `todo` in sim.SLOTS runs at once, seeds dealt in turn."""
        parts = [p for p in (todo[i::sim.SLOTS] for i in range(sim.SLOTS)) if p]
        with ThreadPoolExecutor(max_workers=len(parts) or 1) as pool:
            done = pool.map(lambda k: pulses(col, corner, run_dir / f"{what}{k}", parts[k], stop), range(len(parts)))
        return {seed: r for part in done for seed, r in part.items()}
    short = runs("short", list(seeds), SHORT_STOP)
    rest = [seed for seed in seeds if not pulse_problems(col, short[seed])]
    full = runs("full", rest, PULSE_STOP)
    out = {}
    for seed in seeds:
        r = full.get(seed, short[seed])
        out[seed] = (not pulse_problems(col, r), r["delays"]["rise"], r["delays"]["fall"])
    return out


def pulse_problems(col, r):
    bad = [f"delay {e} not found" for e, v in r["delays"].items() if v is None]
    for t, a, v in r["samples"]:
        want = r["vout"] if bool(a) != col.invert else 0.0
        if abs(v - want) > SWING * r["vout"]:
            bad.append(f"t={t * 1e9:.0f} ns: output {v:.3f} V, expected {want:g} V")
    return bad


def works(col, base_corner, vdd, run_dir):
    """Problems of the column as a working cell at VDD vdd (empty list: it works)."""
    corner = corner_name(base_corner, vdd)
    run_dir = Path(run_dir) / f"{col.name}_{corner}"
    e = sim.measure_edges(col.netlist, col.name, col.ports, col.inp, col.out, col.in_supply, col.out_supply,
                          corner, 0.6, 0.005, run_dir / "edges")
    bad = []
    for edge in ("rise", "fall"):
        want = edge if not col.invert else {"rise": "fall", "fall": "rise"}[edge]
        if e[edge]["out_edge"] != want or not e[edge]["full_swing"]:
            bad.append(f"input {edge}: output edge {e[edge]['out_edge']}, full swing {e[edge]['full_swing']}")
    return bad + pulse_problems(col, pulse(col, corner, run_dir / "pulse"))


# ---------------------------------------------------------------- the report's tables
def tables(text):
    """[(header cells, [row cells])] of every markdown table, in order."""
    found, cur = [], None
    for ln in text.splitlines():
        if not ln.startswith("|"):
            cur = None
            continue
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if cur is None:
            cur = (cells, [])
            found.append(cur)
        elif not all(re.fullmatch(r"-+", c) for c in cells):
            cur[1].append(cells)
    return found


def find_table(text, first):
    for head, rows in tables(text):
        if head[0] == first:
            return head, rows
    raise FlowError(f"report has no table starting '{first}'")


SI_TEXT = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


MISSING = "missing from the report"


def missing(key):
    """The problem line of a figure (key) the report's table does not hold."""
    return f"{key}: {MISSING}"


def value(text):
    m = re.fullmatch(r"([-+0-9.eE]+) ?([afpnum]?)(s|J|V|A)", text.strip())
    if not m:
        raise FlowError(f"report value '{text}' is not a number with a unit")
    return float(m.group(1)) * SI_TEXT[m.group(2)]


def read_vddl(text):
    """{column name: lowest VDDL (V) or None}."""
    head, rows = find_table(text, "cell")
    col = head.index("lowest working VDDL")
    return {r[0]: (None if r[col] == "none" else value(r[col])) for r in rows}


MC_STAT_WORDS = ("mean", "standard deviation", "smallest", "largest")


def read_mc(text):
    """{column: {'n', 'failures', 'failing': [seeds], 'seeds': {seed: (rise, fall, passes)},
    'stats': {(edge, word): value or None}, 'texts': {(edge, word): printed text}}}."""
    found = [(h, rows) for h, rows in tables(text)
             if h[0] == "figure" and any(r[0].startswith("samples (seeds 1..") for r in rows)]
    if len(found) != 1:
        raise FlowError("report has no Monte-Carlo summary table")
    head, rows = found[0]
    out = {}
    by = {r[0]: r[1:] for r in rows}
    n_label = next(k for k in by if k.startswith("samples (seeds 1.."))
    if "functional failures" not in by or "failing seeds" not in by:
        raise FlowError("report's Monte-Carlo table has no failure rows")
    for i, name in enumerate(head[1:]):
        fs = by["failing seeds"][i]
        out[name] = {"n": int(by[n_label][i]), "failures": int(by["functional failures"][i]),
                     "failing": [] if fs == "none" else [int(s) for s in fs.split()], "seeds": {},
                     "stats": {}, "texts": {}}
        for edge in ("rise", "fall"):
            for word in MC_STAT_WORDS:
                label = f"delay {edge}, {word} of the passing samples"
                if label not in by:
                    raise FlowError(f"report's Monte-Carlo table has no row '{label}'")
                t = by[label][i]
                out[name]["texts"][edge, word] = t
                out[name]["stats"][edge, word] = None if t == "-" else value(t)
    head, rows = find_table(text, "seed")
    for name in out:
        cols = [head.index(f"{name} {w}") for w in ("delay rise", "delay fall", "result")]
        for r in rows:
            rise, fall, res = (r[c] for c in cols)
            out[name]["seeds"][int(r[0])] = (None if rise == "-" else value(rise),
                                             None if fall == "-" else value(fall), res == "pass")
    return out


# (label prefix, key) of the estimate table rows this path recomputes
ESTIMATE_ROWS = (("alpha C V^2", "dyn"), ("short-circuit", "sc"))


def read_estimates(text):
    """{(kind 'dyn'|'sc', supply VDDL|VDDH, corner word): J} from the estimate table."""
    for head, rows in tables(text):
        if head[0] == "figure" and rows and rows[0][0].startswith("alpha C V^2"):
            out = {}
            for r in rows:
                for prefix, key in ESTIMATE_ROWS:
                    m = re.match(rf"{re.escape(prefix)}.*, from (\w+), per cycle$", r[0])
                    if m:
                        for word, cell in zip(head[1:], r[1:]):
                            out[key, m.group(1), word] = value(cell)
            return out
    raise FlowError("report has no estimate table")


# ---------------------------------------------------------------- estimates, recomputed
def spice_number(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)[a-z]*", text.strip(), re.I)
    if not m:
        raise FlowError(f"not a number: {text}")
    return float(m.group(1)) * SI_TEXT[m.group(2).lower()]


def read_netlist(path, name):
    """(ports, devices [(kind, d, g, s, b, model, param text)], caps [(a, b, F)])."""
    text = re.sub(r"\n\s*\+", " ", Path(path).read_text(errors="replace"))
    body = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise FlowError(f"no .subckt {name} in {path}")
    ports = body.group(1).split()
    devices, caps = [], []
    for ln in body.group(2).splitlines():
        t = ln.split()
        if not t:
            continue
        if t[0][0] in "Xx":
            pos = [x for x in t[1:] if "=" not in x]
            kind = "n" if pos[4].endswith("nmos") else "p"
            devices.append((kind, *pos[:5], " ".join(x for x in t[1:] if "=" in x)))
        elif t[0][0] in "Cc":
            caps.append((t[1], t[2], spice_number(t[3])))
    return ports, devices, caps


def recompute_estimates(cell, corner, run_dir):
    """{('dyn'|'sc', 'VDDL'|'VDDH'): J per cycle} of our cell at a corner."""
    d = definition(cell)
    pins = {p["name"]: p for p in d["pins"]}
    inp = next(n for n, p in pins.items() if p["direction"] == "input")
    out = next(n for n, p in pins.items() if p["direction"] == "output")
    gnd = next(n for n, p in pins.items() if p["direction"] == "ground")
    c = sim.corner(corner)
    volts = {n: c["supplies"][SUPPLY_OF[p["supply"]]] for n, p in pins.items() if p["direction"] == "power"}
    ports, devices, caps = read_netlist(BUILD / "pex" / f"{cell}.spice", cell)
    caps = caps + [(out, gnd, LOAD)]
    nodes = sorted({x for dv in devices for x in dv[1:5]} | {x for a, b, _ in caps for x in (a, b)})
    # complementary pairs: {(gate, node): {'n': [...], 'p': [...], 'rail': supply pin}}
    groups = {}
    for dv in devices:
        kind, dr, g, s, b, model, prm = dv
        for end, other in ((dr, s), (s, dr)):
            if (kind == "n" and other == gnd) or (kind == "p" and other in volts):
                groups.setdefault((g, end), {"n": [], "p": [], "rail": None})[kind].append(dv)
                if kind == "p":
                    groups[(g, end)]["rail"] = other
    pairs = {k: v for k, v in groups.items() if v["n"] and v["p"]}
    name = {n: ("0" if n == gnd else f"rail_{n}" if n in volts else f"node{k}") for k, n in enumerate(nodes)}
    lines = [f"* xcheck estimate {cell} {corner}", f".lib cornerMOSlv.lib {c['model']}",
             f".lib cornerMOShv.lib {c['model']}", f".temp {c['temp']:g}"]
    lines += [f"vrail_{n} rail_{n} 0 {v:.9g}" for n, v in volts.items()]
    vin = volts[pins[inp]["related_power"]]
    for st, level in (("l", 0.0), ("h", vin)):
        nn = lambda n: name[n] if name[n] == "0" or n in volts else f"{st}{name[n]}"  # noqa: E731
        lines.append(f"vin{st} {nn(inp)} 0 {level:.9g}")
        lines += [f"x{st}{k} {nn(dv[1])} {nn(dv[2])} {nn(dv[3])} {nn(dv[4])} {dv[5]} {dv[6]}"
                  for k, dv in enumerate(devices)]
    probes = []
    for j, ((g, node), grp) in enumerate(sorted(pairs.items())):
        v = volts[grp["rail"]]
        for kind in ("n", "p"):
            for q, frac in enumerate(VGS_FRAC):
                for k, dv in enumerate(grp[kind]):
                    tag = f"{j}{kind}{q}x{k}"
                    if kind == "n":
                        lines += [f"vd{tag} d{tag} 0 {v:.9g}", f"vg{tag} g{tag} 0 {frac * v:.9g}",
                                  f"xm{tag} d{tag} g{tag} 0 0 {dv[5]} {dv[6]}"]
                    else:
                        lines += [f"vd{tag} rail_{grp['rail']} d{tag} {v:.9g}",
                                  f"vg{tag} g{tag} 0 {v - frac * v:.9g}",
                                  f"xm{tag} d{tag} g{tag} rail_{grp['rail']} rail_{grp['rail']} {dv[5]} {dv[6]}"]
                    probes.append(f"i(vd{tag})")
    vecs = [f"v(l{name[n]})" for n in nodes if name[n].startswith("node")] + \
           [f"v(h{name[n]})" for n in nodes if name[n].startswith("node")] + probes
    lines.insert(1, f'.include "{(BUILD / "pex" / f"{cell}.spice").resolve()}"')
    lines += [".control", f"set numdgt={sim.DIGITS}", "set wr_singlescale", "set wr_vecnames", "op", "wrdata op.dat " + " ".join(vecs),
              "quit", ".endc", ".end", ""]
    sim.run_ngspice("\n".join(lines), run_dir, "estimate", ["op.dat"])
    op = {k: v[0] for k, v in sim.read_wrdata(Path(run_dir) / "op.dat", vecs).items()}

    def level(n, st):
        return 0.0 if n == gnd else volts[n] if n in volts else op[f"v({st}{name[n]})"]
    # the report names supplies by the library's supply: VDDL, VDDH
    SUPPLY_WORD = {n: pins[n]["supply"].upper() for n in volts}
    res = {(k, SUPPLY_WORD[p]): 0.0 for k in ("dyn", "sc") for p in volts}
    change = {n: level(n, "h") - level(n, "l") for n in nodes}
    for n in nodes:
        if n in volts or n == gnd or n == inp or abs(change[n]) <= SWING * min(volts.values()):
            continue
        top = max(level(n, "l"), level(n, "h"))
        rail = min(volts, key=lambda p: abs(volts[p] - top))
        up = 1.0 if change[n] > 0 else -1.0
        q = sum(cap * up * (change[n] - change[b if a == n else a]) for a, b, cap in caps if n in (a, b) and a != b)
        res["dyn", SUPPLY_WORD[rail]] += q * volts[rail]
    for j, ((g, node), grp) in enumerate(sorted(pairs.items())):
        v = volts[grp["rail"]]
        fit = []
        for kind in ("n", "p"):
            i1, i2 = (abs(sum(op[f"i(vd{j}{kind}{q}x{k})"] for k in range(len(grp[kind])))) for q in (0, 1))
            slope = (i2 ** 0.5 - i1 ** 0.5) / ((VGS_FRAC[1] - VGS_FRAC[0]) * v)
            fit.append((2 * slope ** 2, VGS_FRAC[0] * v - i1 ** 0.5 / slope))
        beta, vt = min(f[0] for f in fit), sum(f[1] for f in fit) / 2
        res["sc", SUPPLY_WORD[grp["rail"]]] += beta / 12 * max(v - 2 * vt, 0.0) ** 3 * (PULSE[1])
    return res


# ---------------------------------------------------------------- the kit fixture, read by this path
FIXTURE = ROOT / "tests" / "fixtures" / "kit_cells.json"


def read_fixture(path=FIXTURE):
    """{kit cell: entry} of the fixture (json.load), its kit files' sha256 checked
    by this path (kit_file_problems); FlowError (one line) when missing or measured
    on other files."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing kit fixture {path}")
    try:
        cells = json.loads(path.read_text())["cells"]
    except (ValueError, KeyError, TypeError) as e:
        raise FlowError(f"unreadable kit fixture {path}: {e}") from None
    bad = kit_file_problems(cells)
    if bad:
        raise FlowError(f"kit fixture {path}: {bad[0][1]}")
    return cells


@functools.lru_cache(maxsize=None)
def file_sha256(path):
    """hashlib's sha256 of a file (read once a run: the kit's GDS is 71 MB), or 'missing'."""
    import hashlib
    path = Path(path)
    return hashlib.sha256(path.read_bytes()).hexdigest() if path.is_file() else "missing"


def kit_file_problems(cells):
    """[(key path, line)] per kit file of the fixture's cells whose sha256 is not the
    one the fixture was measured on."""
    bad = []
    for name, e in cells.items():
        for what in ("netlist", "gds"):
            said = e.get(f"{what}_sha256") if isinstance(e, dict) else None
            f = kit() / str(e.get(what) if isinstance(e, dict) else None)
            got = file_sha256(f)
            if got != said:
                bad.append((f"cells.{name}.{what}_sha256", f"cells.{name}.{what}_sha256: {name}'s {what} {f} "
                            f"has sha256 {got[:12]}..., the fixture says {str(said)[:12]}..."))
    return bad


def fixture_figure(key, r):
    """This path's value of a fixture bench key (delay_rise, e_vddh_cycle, i_vddl_lo, ...)
    from a sim.measure_edges() result r; None for a key it does not know."""
    m = re.fullmatch(r"delay_(rise|fall)", key)
    if m:
        return r[m.group(1)]["delay"]
    m = re.fullmatch(r"e_(vddl|vddh)_(rise|fall|cycle)", key)
    if m:
        edges = ("rise", "fall") if m.group(2) == "cycle" else (m.group(2),)
        return sum(r[e]["energy"][SUPPLY_OF[m.group(1)]] for e in edges)
    m = re.fullmatch(r"i_(vddl|vddh)_(hi|lo)", key)
    if m:
        return r["static"][m.group(2)][SUPPLY_OF[m.group(1)]]
    return None


# ---------------------------------------------------------------- figures derived from listed data
def half_ulp(x):
    """Half a unit in the 4th significant digit of x: the report's print rounding."""
    import math
    return 0.0 if x == 0 else 0.5 * 10 ** (math.floor(math.log10(abs(x))) - 3)


MC_RERUN = 3          # per column: this many of the lowest passing and of the lowest failing seeds


def mc_rerun_seeds(claim):
    """The fixed rule: the MC_RERUN lowest passing and the MC_RERUN lowest failing seeds
    of the column's seed table (all of a kind when fewer)."""
    passing = sorted(s for s, v in claim["seeds"].items() if v[2])
    failing = sorted(s for s, v in claim["seeds"].items() if not v[2])
    return passing[:MC_RERUN] + failing[:MC_RERUN]


def mc_stat_bounds(claim, edge):
    """{word: (recomputed value or None, tolerance)} of the column's Monte-Carlo statistics
    from its seed table's passing delays: mean and (n - 1) standard deviation within the
    print rounding of the listed values and of the statistic itself; smallest and largest
    exact (both print the same sample)."""
    i = {"rise": 0, "fall": 1}[edge]
    vals = [v[i] for s, v in sorted(claim["seeds"].items()) if v[2] and v[i] is not None]
    if not vals:
        return {w: (None, 0.0) for w in MC_STAT_WORDS}
    n = len(vals)
    mean = sum(vals) / n
    sd = (sum((v - mean) ** 2 for v in vals) / (n - 1)) ** 0.5 if n > 1 else 0.0
    listed = max(half_ulp(v) for v in vals)
    return {"mean": (mean, listed + half_ulp(mean)),
            "standard deviation": (sd, listed * (n / max(n - 1, 1)) ** 0.5 + half_ulp(sd)),
            "smallest": (min(vals), 0.0), "largest": (max(vals), 0.0)}


def mc_derived_problems(claim):
    """The column's Monte-Carlo summary against its own seed table: samples = seeds 1..n
    all listed, functional failures = the failing seeds listed = the seeds whose result
    is fail, and each statistic within mc_stat_bounds()."""
    bad = []
    seeds = claim["seeds"]
    if sorted(seeds) != list(range(1, claim["n"] + 1)):
        bad.append(f"seed table lists {len(seeds)} seeds, not 1..{claim['n']}")
    fails = sorted(s for s, v in seeds.items() if not v[2])
    if claim["failures"] != len(fails):
        bad.append(f"{claim['failures']} functional failures, the seed table has {len(fails)}")
    if sorted(claim["failing"]) != fails:
        bad.append(f"failing seeds {claim['failing'][:5]}..., the seed table fails {fails[:5]}...")
    for edge in ("rise", "fall"):
        for word, (want, tol) in mc_stat_bounds(claim, edge).items():
            got = claim["stats"][edge, word]
            if (got is None) != (want is None) or (got is not None and abs(got - want) > tol + 1e-12 * abs(want)):
                bad.append(f"delay {edge} {word} {claim['texts'][edge, word]}, the seed table gives "
                           f"{want if want is None else f'{want:.6g} s'} (+-{tol:.3g} s)")
    return bad


def read_ranking(text):
    """(columns, {cell: [(value or None, rank or None)]}) of reports/README.md's table."""
    head, rows = find_table(text, "cell")
    out = {}
    for r in rows:
        cells = []
        for t in r[1:]:
            m = re.fullmatch(r"(.*?) \((\d+)\)", t)
            if t == "-" or not m:
                cells.append((None, None))
                continue
            v = m.group(1).strip()
            num = re.fullmatch(r"([-+0-9.eE]+) ?([afpnum]?)(s|J|A|V|um2)?", v)
            if not num:
                raise FlowError(f"ranking value '{v}' is not a number")
            scale = 1.0 if num.group(3) in (None, "um2") else SI_TEXT[num.group(2)]
            cells.append((float(num.group(1)) * scale, int(m.group(2))))
        out[r[0]] = cells
    return head[1:], out


def rank_problems(columns, table):
    """Each rank against this path's own: 1 + the number of cells with a smaller value in
    that column (cells printed alike may take any rank their tie spans)."""
    bad = []
    for j, col in enumerate(columns):
        vals = {c: row[j][0] for c, row in table.items() if row[j][0] is not None}
        for c, row in table.items():
            v, rank = row[j]
            if v is None:
                continue
            smaller = sum(1 for x in vals.values() if x < v)
            equal = sum(1 for x in vals.values() if x == v)
            if not smaller + 1 <= rank <= smaller + equal:
                bad.append(f"{c}, {col}: rank {rank}, this path ranks it {smaller + 1}"
                           + (f"..{smaller + equal}" if equal > 1 else ""))
    return bad
