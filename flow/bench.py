#!/usr/bin/env python3
"""The one transient bench for coshift's level shifters (ours and the kit's
sg13g2_LevelUp alike), run through spice.simulate().

Stimulus: the reference documents' pulse (000_*.txt, LC.FIG3: PULSE(0 V 5n 1n
1n 4n 10n), 50 ns) with V = the corner's VDDL (1.2 V typ, 1.08 V slow), from an
ideal source straight into the input of the "pulse" instance; and two more
instances with the same 1 ns edge, one rising and one falling at EDGE_START,
each from the settled DC state (the transient's operating point) of the level
it leaves.  Load: LOAD_F (5 fF, a plain capacitor from the output to ground,
about the input of four sg13g2_inv_1).  Every instance has its own supplies.

Figures (all from one ngspice run per netlist and corner):
  delay_rise/fall  edge instances: input crossing VDDL/2 -> output crossing VDDH/2;
                   at typ that is the issue's 0.6 V -> 1.65 V, at slow 0.54 V -> 1.5 V.
  e_<supply>_rise/fall  energy drawn from that supply per input edge: the supply's
                   energy over spice.ENERGY_WINDOW_NS from the edge start, less the
                   settled static current of the state before the input's 50 %
                   point and of the state after it (their operating points).
  i_<supply>_hi/lo static supply current with the input high / low: the edge
                   instances' operating points (settled DC).
  samples          the pulse instance's output voltage 4 ns after every input edge
                   (and before the first one), for the model check and the full-swing check.
The 1 ns 0-100 % edge is a 0.6 ns 20-80 % slew: (BENCH_SLEW_NS, BENCH_LOAD_PF) is an
index point of flow/char.py's tables, so these figures meet the Liberty without
interpolation.  Supplies are named vddl (the cell's VDD pin) and vddh (VDDH / iovdd).

Usage: bench.py NETLIST SUBCKT --pins A=..,X=..,VDD=..,VDDH=..,VSS=.. [--corner C] [--model V]
"""
import argparse
import fcntl
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import BUILD, FlowError, kit, main_guard, tool  # noqa: E402
import spice  # noqa: E402

LOAD_F = 5e-15
RAMP = 1e-9                                        # the document's 0-100 % edge
BENCH_SLEW_NS = round(RAMP * 0.6 * 1e9, 6)         # its 20-80 % time
BENCH_LOAD_PF = round(LOAD_F * 1e12, 6)
TSTOP = 50e-9
EDGE_TIMES = [5e-9 + 5e-9 * k for k in range(9)]   # pulse input edges: rise at 5, 15, ...; fall at 10, 20, ...
SETTLE = 4e-9                                      # sample the output this long after an edge starts
SAMPLE_TIMES = [EDGE_TIMES[0] - 1e-9] + [t + SETTLE for t in EDGE_TIMES]
EDGE_START = 5e-9                                  # the edge instances' input edge
WINDOW = spice.ENERGY_WINDOW_NS * 1e-9             # energy window from the edge start
SLOTS = 2                                          # at most this many of our ngspice runs at once
TSTEP, TMAX = "1p", "2p"                           # step and its ceiling: delays and energies within
                                                   # 0.1 % of flow/char.py's 1 ps run
ROLES = ("A", "X", "VDD", "VDDH", "VSS")
KIT_LEVELUP = dict(netlist="libs.ref/sg13g2_io/spice/sg13g2_io.spi", subckt="sg13g2_LevelUp",
                   pins=dict(A="i", X="o", VDD="vdd", VDDH="iovdd", VSS="vss"))
EDGES = ("rise", "fall")                           # of the input
SUPPLY_NETS = ("vddl", "vddh")


def input_level(t):
    """Logic value the pulse settles to after time t (0 before the first edge)."""
    n = sum(1 for e in EDGE_TIMES if e <= t)
    return n % 2


def subckt_ports(netlist, name):
    """Port names on the .subckt line of `name` (continuation lines joined)."""
    path = Path(netlist)
    if not path.is_file():
        raise FlowError(f"missing netlist {path}")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    m = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise FlowError(f"no .subckt {name} in netlist {path}")
    return [p for p in m.group(1).split() if "=" not in p]


def instance(inst, netlist, subckt, pins, nets):
    """An X line calling `subckt` in its own port order; `pins` maps our roles
    (A X VDD VDDH VSS) to the subckt's port names, `nets` maps roles to deck nets."""
    ports = subckt_ports(netlist, subckt)
    by_port = {pins[r].lower(): nets[r] for r in ROLES}
    missing = [p for p in ports if p.lower() not in by_port]
    absent = [pins[r] for r in ROLES if pins[r].lower() not in [p.lower() for p in ports]]
    if missing or absent:
        raise FlowError(f"{netlist}: subckt {subckt} ports {ports} do not match pins "
                        f"{[pins[r] for r in ROLES]}")
    return f"X{inst} {' '.join(by_port[p.lower()] for p in ports)} {subckt}\n"


def ns(t):
    return f"{t * 1e9:.6g}n"


def deck(netlist, subckt, pins, corner_name):
    c = spice.corner(corner_name)
    vl, vh = c["vddl"], c["vddh"]
    d = [f"* coshift bench: {subckt} from {netlist}, corner {corner_name}\n",
         spice.header(corner_name), f'.include "{Path(netlist).resolve()}"\n']
    start = {"pulse": "PULSE(0 {vl} 5n 1n 1n 4n 10n)".format(vl=vl),
             "rise": f"PWL(0 0 {ns(EDGE_START)} 0 {ns(EDGE_START + RAMP)} {vl})",
             "fall": f"PWL(0 {vl} {ns(EDGE_START)} {vl} {ns(EDGE_START + RAMP)} 0)"}
    for tag, source in start.items():
        sfx = "" if tag == "pulse" else f"_{tag}"
        n = dict(A=f"a{sfx}", X=f"x{sfx}", VDD=f"vddl{sfx}", VDDH=f"vddh{sfx}", VSS="0")
        d += [f"Vvddl{sfx} {n['VDD']} 0 {vl}\n", f"Vvddh{sfx} {n['VDDH']} 0 {vh}\n",
              f"Vin{sfx} {n['A']} 0 {source}\n", instance(f"dut{sfx}", netlist, subckt, pins, n),
              f"Cload{sfx} {n['X']} 0 {LOAD_F}\n"]
    d.append(f".tran {TSTEP} {ns(TSTOP)} 0 {TMAX}\n")
    t0, t1 = ns(EDGE_START), ns(EDGE_START + WINDOW)
    for e in EDGES:
        d.append(f".meas tran bm_delay_{e} trig v(a_{e}) val={vl / 2} cross=1 "
                 f"targ v(x_{e}) val={vh / 2} cross=1\n")
        for sup in SUPPLY_NETS:
            d.append(f".meas tran bm_q_{sup}_{e} integ i(V{sup}_{e}) from={t0} to={t1}\n")
            d.append(f".meas tran bm_i_{sup}_{e} find i(V{sup}_{e}) at=0\n")
    for k, t in enumerate(SAMPLE_TIMES):
        d.append(f".meas tran bm_s{k} find v(x) at={ns(t)}\n")
    d.append(".end\n")
    return "".join(d)


class _Slot:
    """Machine-wide limit on concurrent bench ngspice runs (lock files in build/)."""
    def __enter__(self):
        lockdir = BUILD / "locks"
        lockdir.mkdir(parents=True, exist_ok=True)
        while True:
            for i in range(SLOTS):
                f = open(lockdir / f"ngspice_bench.{i}", "w")
                try:
                    fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    self.f = f
                    return self
                except BlockingIOError:
                    f.close()
            f = open(lockdir / "ngspice_bench.0", "w")
            fcntl.flock(f, fcntl.LOCK_EX)          # block on slot 0 rather than spin
            self.f = f
            return self

    def __exit__(self, *exc):
        self.f.close()


def measure(netlist, subckt, pins, corner_name, run_dir):
    """Run the bench; returns a dict of figures (SI units) plus 'samples':
    [(time, input logic value, output volts)], and the corner's supplies."""
    c = spice.corner(corner_name)
    text = deck(netlist, subckt, pins, corner_name)
    with _Slot():
        try:
            m = spice.simulate(text, run_dir, name=f"bench_{subckt}_{corner_name}")
        except FlowError as e:
            raise FlowError(f"netlist {netlist} at {corner_name}: {e}") from None
    need = [f"bm_delay_{e}" for e in EDGES] + [f"bm_s{k}" for k in range(len(SAMPLE_TIMES))]
    need += [f"bm_{q}_{s}_{e}" for q in ("q", "i") for s in SUPPLY_NETS for e in EDGES]
    r = dict(corner=corner_name, vddl=c["vddl"], vddh=c["vddh"],
             missing=[k[3:] for k in need if k not in m])
    if r["missing"]:
        r["samples"] = [(t, input_level(t), m.get(f"bm_s{k}")) for k, t in enumerate(SAMPLE_TIMES)]
        return r
    # ngspice's source current is positive into the + node: a supplying source reads negative.
    v = dict(vddl=c["vddl"], vddh=c["vddh"])
    t50 = RAMP / 2                      # a linear ramp crosses its 50 % point half-way
    for s in SUPPLY_NETS:
        # the rising instance starts with the input low, the falling one with it high
        r[f"i_{s}_lo"], r[f"i_{s}_hi"] = -m[f"bm_i_{s}_rise"], -m[f"bm_i_{s}_fall"]
        for e, before, after in (("rise", "lo", "hi"), ("fall", "hi", "lo")):
            static_q = r[f"i_{s}_{before}"] * t50 + r[f"i_{s}_{after}"] * (WINDOW - t50)
            r[f"e_{s}_{e}"] = v[s] * (-m[f"bm_q_{s}_{e}"] - static_q)
    for e in EDGES:
        r[f"delay_{e}"] = m[f"bm_delay_{e}"]
    r["samples"] = [(t, input_level(t), m.get(f"bm_s{k}")) for k, t in enumerate(SAMPLE_TIMES)]
    return r


def input_events():
    """(time s, input edge 'rise'/'fall') of the pulse input's mid-swing crossings:
    edge start + half the 1 ns ramp, where the Verilog model's input switches."""
    return [(t + RAMP / 2, "rise" if input_level(t) else "fall") for t in EDGE_TIMES]


def model_run(verilog, module, run_dir, inp="A", out="X"):
    """Evaluate the Verilog model with iverilog, specify delays applied
    (-gspecify), on the bench's pulse stimulus.  Returns {'samples': the model's
    output at every sample time ('0'/'1'/'x'/'z'), 'changes': [(time s, value)]
    of every output change}."""
    verilog = Path(verilog)
    if not verilog.is_file():
        raise FlowError(f"missing Verilog model {verilog}")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    ps = lambda t: round(t * 1e12)  # noqa: E731
    ev = [(ps(t), f"{inp}_r = 1'b{int(e == 'rise')};") for t, e in input_events()]
    ev += [(ps(t), f'$display("S %b", {out}_w);') for t in SAMPLE_TIMES]
    ev.sort(key=lambda e: e[0])
    body, now = [], 0
    for t, stmt in ev:
        body.append(f"    #{t - now} {stmt}")
        now = t
    tb = run_dir / "model_tb.v"
    tb.write_text("`timescale 1ps/1ps\nmodule coshift_model_tb;\n"
                  f"  reg {inp}_r = 1'b0;\n  wire {out}_w;\n"
                  f"  {module} dut (.{inp}({inp}_r), .{out}({out}_w));\n"
                  f'  always @({out}_w) $display("C %0t %b", $time, {out}_w);\n'
                  "  initial begin\n" + "\n".join(body) + "\n    $finish;\n  end\nendmodule\n")
    sim = run_dir / "model_tb.vvp"
    p = subprocess.run([tool("iverilog"), "-g2005", "-gspecify", "-o", str(sim), "-s", "coshift_model_tb",
                        str(tb), str(verilog)], capture_output=True, text=True)
    if p.returncode != 0:
        raise FlowError(f"iverilog cannot compile model {verilog}: {(p.stderr or p.stdout).strip().splitlines()[0]}")
    p = subprocess.run([tool("vvp"), "-n", str(sim)], capture_output=True, text=True, cwd=run_dir)
    vals = re.findall(r"^S (\S)", p.stdout, re.M)
    if p.returncode != 0 or len(vals) != len(SAMPLE_TIMES):
        raise FlowError(f"vvp failed on model {verilog}")
    changes = [(int(t) * 1e-12, v) for t, v in re.findall(r"^C (\d+) (\S)", p.stdout, re.M)]
    return {"samples": vals, "changes": changes}


def model_delays(model):
    """[(input edge time s, input edge, delay s or None)]: for each input edge the
    model's first output change before the next input edge."""
    events = input_events()
    out = []
    for k, (t, e) in enumerate(events):
        t_next = events[k + 1][0] if k + 1 < len(events) else float("inf")
        after = [tc for tc, _ in model["changes"] if t <= tc < t_next]
        out.append((t, e, after[0] - t if after else None))
    return out


def check(result, model, delay_tol=None):
    """Problems (list of one-line strings) with a bench result against a model run:
    every sample must be a full-swing level (within 10 % of a rail) equal to the
    model's value; every figure must have been measured; with delay_tol = (rel,
    abs), the model's output must follow each input edge after the delay the
    bench measured for that edge, within the tolerance."""
    bad = [f"not measured: {', '.join(result['missing'])}"] if result["missing"] else []
    vh = result["vddh"]
    for (t, a, vx), want in zip(result["samples"], model["samples"]):
        if vx is None:
            continue
        got = "1" if vx >= 0.9 * vh else "0" if vx <= 0.1 * vh else "x"
        if got == "x":
            bad.append(f"t={t * 1e9:.0f} ns: X={vx:.3f} V not within 10 % of a rail (0..{vh} V)")
        elif got != want:
            bad.append(f"t={t * 1e9:.0f} ns: A={a}, X={vx:.3f} V is {got}, model says {want}")
    if delay_tol and not result["missing"]:
        rel, floor = delay_tol
        for t, e, d in model_delays(model):
            spice_d = result[f"delay_{e}"]
            if d is None:
                bad.append(f"t={t * 1e9:.1f} ns: model output does not follow the input {e}")
            elif abs(d - spice_d) > max(floor, rel * spice_d):
                bad.append(f"t={t * 1e9:.1f} ns: model delay after input {e} {d * 1e12:.1f} ps, "
                           f"extracted netlist {spice_d * 1e12:.1f} ps")
    return bad


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("netlist")
    ap.add_argument("subckt")
    ap.add_argument("--pins", default="A=A,X=X,VDD=VDD,VDDH=VDDH,VSS=VSS")
    ap.add_argument("--corner", default="typ_1p20V_3p30V_25C")
    ap.add_argument("--model", help="Verilog model file; the module is SUBCKT")
    a = ap.parse_args()
    kit()
    pins = dict(p.split("=", 1) for p in a.pins.split(","))
    if sorted(pins) != sorted(ROLES):
        raise FlowError(f"--pins must map exactly {' '.join(ROLES)}")
    d = BUILD / "bench" / f"{a.subckt}_{a.corner}"   # kept: deck and log for a look
    r = measure(a.netlist, a.subckt, pins, a.corner, d)
    model = model_run(a.model, a.subckt, d) if a.model else None
    for k, v in r.items():
        if k != "samples":
            print(f"{k}: {v}")
    for t, ai, vx in r["samples"]:
        print(f"sample t={t * 1e9:.0f}ns A={ai} X={vx}")
    if model:
        for t, e, dm in model_delays(model):
            print(f"model: input {e} at {t * 1e9:.1f} ns, output "
                  + (f"{dm * 1e12:.1f} ps later" if dm is not None else "does not follow"))
        bad = check(r, model)
        print("model check: " + ("ok" if not bad else "; ".join(bad)))
        return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main_guard(main) or 0)
