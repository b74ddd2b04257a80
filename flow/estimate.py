"""Energy per cycle estimated from a cell's Magic-extracted capacitances, after
the reference document F7 (../shared/docs/003_*.txt); context for the simulated
energy in reports/, never a pass mark.

  dynamic (alpha C V^2 f):  a node charged once per input cycle (alpha = 1 per
      cycle) draws, from the supply that charges it, its capacitors' charge times
      that supply's voltage.  For a capacitor C between the node n and a node o,
      over n's rising edge: C (dV_n - dV_o) V_s, where dV are the two nodes'
      changes on that input edge, between the DC operating points with the input
      low and high, and s is the supply whose voltage is nearest n's high level.
      A node "swings" when it moves by more than SWING_FRAC of the lower supply;
      the cell's input (charged by the driver) and its supply and ground pins are
      not such nodes; the bench's load (5 fF) is one of the output's capacitors.
      Energy per cycle: E = sum over swinging nodes; power P = E f.
  short-circuit:  F7's mean current of an inverter during a linear input edge,
      Imean = 2 (2/T) int_t1^t2 beta/2 (Vin(t) - VT)^2 dt with Vin = V t / t_rf,
      t1 = t_rf VT / V, t2 = t_rf / 2, integrates to P_sc = beta/12 (V - 2 VT)^3 t_rf / T,
      so E_sc = beta/12 (V - 2 VT)^3 t_rf per cycle (both edges), for every
      complementary pair (an NMOS to ground and a PMOS to a supply, parallel
      fingers summed, one gate, one output node): beta the smaller of the two
      devices' (F7 assumes them equal; the weaker one limits the current), VT the
      mean of VTn and |VTp|, each fitted to the square law at |Vgs| = 3V/8 and V/2,
      |Vds| = V (one DC operating point each); t_rf the bench's 0-100 % input ramp.
      Ratioed stages (the mirror) are not complementary pairs: F7 has no formula
      for them; the gap to the simulated energy holds their crowbar current.
Device capacitances (gate, junction) live in the transistor models, not in the
extracted capacitors, so the dynamic estimate covers wiring and the load only."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402
import spice  # noqa: E402
from common import FlowError  # noqa: E402

SWING_FRAC = 0.10
VGS_POINTS = (0.375, 0.5)        # |Vgs| / V of the two square-law points: inside F7's VT..V/2
SI = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUM_RE = re.compile(r"^([-+0-9.eE]+)([afpnum]?)(?:m|s|F)?$", re.I)


def number(text):
    m = NUM_RE.match(text)
    if not m:
        raise FlowError(f"not a SPICE number: '{text}'")
    return float(m.group(1)) * SI[m.group(2).lower()]


def parse(netlist, subckt):
    """{'ports', 'devices': [{name, d, g, s, b, model, params}], 'caps': [(a, b, F)]}
    of `.subckt subckt` in an extracted netlist (X lines of sg13_* devices, C lines)."""
    path = Path(netlist)
    if not path.is_file():
        raise FlowError(f"missing netlist {path}")
    lines = re.sub(r"\n\+", " ", path.read_text(errors="replace")).splitlines()
    out, inside = None, False
    for ln in lines:
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == subckt:
            out, inside = {"ports": [t for t in tok[2:] if "=" not in t], "devices": [], "caps": []}, True
        elif inside and tok[0].lower() == ".ends":
            inside = False
        elif inside and tok[0][0] in "Xx":
            args = [t for t in tok[1:] if "=" not in t]
            params = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
            if len(args) != 5 or not re.match(r"sg13_(lv|hv)_(nmos|pmos)$", args[4]):
                raise FlowError(f"{path}: not a four-terminal sg13 device: {ln.strip()}")
            out["devices"].append(dict(name=tok[0], d=args[0], g=args[1], s=args[2], b=args[3],
                                       model=args[4], params=params))
        elif inside and tok[0][0] in "Cc":
            out["caps"].append((tok[1], tok[2], number(tok[3])))
        elif inside:
            raise FlowError(f"{path}: unexpected line in {subckt}: {ln.strip()}")
    if out is None:
        raise FlowError(f"no .subckt {subckt} in {path}")
    return out


def pairs(net, cdef):
    """Complementary pairs: [(gate, output, supply pin, nmos devices, pmos devices)]."""
    ground = cdef.ground.name
    supplies = [p.name for p in cdef.powers]
    groups = {}
    for dv in net["devices"]:
        kind = "nmos" if dv["model"].endswith("nmos") else "pmos"
        ends = {dv["d"], dv["s"]}
        rail = ground if kind == "nmos" else next((p for p in supplies if p in ends), None)
        if rail not in ends or len(ends) != 2:
            continue
        (node,) = ends - {rail}
        groups.setdefault((dv["g"], node, kind), (rail, []))[1].append(dv)
    found = []
    for (g, node, kind), (rail, devs) in sorted(groups.items()):
        if kind == "pmos" and (g, node, "nmos") in groups:
            found.append((g, node, rail, groups[(g, node, "nmos")][1], devs))
    return found


def deck(netlist, net, cdef, subckt, corner_name, pair_list):
    """Two flat copies of the cell (input low, input high) for the operating points,
    and each pair's devices at the two square-law points; one .op."""
    inp, out = bench.shifter(cdef)
    v = bench.levels(cdef, corner_name)
    sup = {p.name: v[p.supply] for p in cdef.powers}
    ports = {p: p for p in net["ports"]}
    d = [f"* coshift energy estimate: {subckt} from {netlist}, corner {corner_name}\n",
         spice.header(corner_name)]
    d += [f"Vs_{p} s_{p} 0 {volts}\n" for p, volts in sup.items()]
    names = sorted({x for dv in net["devices"] for x in (dv["d"], dv["g"], dv["s"], dv["b"])}
                   | {x for a, b, _ in net["caps"] for x in (a, b)} | set(ports))
    index = {n: k for k, n in enumerate(names)}
    for state, level in (("lo", 0.0), ("hi", v[cdef.supply_of(inp)])):
        def node(n):
            if n == cdef.ground.name:
                return "0"
            if n in sup:
                return f"s_{n}"
            return f"{state}_{index[n]}"
        d.append(f"Vin_{state} {node(inp)} 0 {level}\n")
        for k, dv in enumerate(net["devices"]):
            prm = " ".join(f"{a}={b}" for a, b in dv["params"].items())
            d.append(f"X{state}_{k} {node(dv['d'])} {node(dv['g'])} {node(dv['s'])} {node(dv['b'])} "
                     f"{dv['model']} {prm}\n")
    probes = []
    for j, (g, node_, rail, ns, ps) in enumerate(pair_list):
        vs = sup[rail]
        for kind, devs in (("n", ns), ("p", ps)):
            for q, frac in enumerate(VGS_POINTS):
                for k, dv in enumerate(devs):
                    tag = f"t{j}{kind}{q}_{k}"
                    prm = " ".join(f"{a}={b}" for a, b in dv["params"].items())
                    if kind == "n":
                        d.append(f"Vd_{tag} d_{tag} 0 {vs}\nVg_{tag} g_{tag} 0 {frac * vs}\n"
                                 f"X{tag} d_{tag} g_{tag} 0 0 {dv['model']} {prm}\n")
                    else:
                        d.append(f"Vd_{tag} d_{tag} s_{rail} {-vs}\nVg_{tag} g_{tag} 0 {vs - frac * vs}\n"
                                 f"X{tag} d_{tag} g_{tag} s_{rail} s_{rail} {dv['model']} {prm}\n")
                    probes.append((f"i_{tag}", f"i(Vd_{tag})"))
    volts = [(f"v_{s}_{index[n]}", f"v({s}_{index[n]})") for s in ("lo", "hi") for n in names
             if n not in sup and n != cdef.ground.name]
    lets = [f"let {a} = {b}\n" for a, b in volts + probes]
    d += [".control\nop\n"] + lets + [f"print {a}\n" for a, _ in volts + probes] + [".endc\n.end\n"]
    return "".join(d), index, sup


def estimate(netlist, subckt, cdef, corner_name, run_dir):
    """{'e_dyn_<supply>', 'e_sc_<supply>' (J per cycle), 'nodes': [(node, C, v_lo, v_hi,
    supply or None)], 'pairs': [(gate, output, supply, beta, vt)]} of one cell at one corner."""
    net = parse(netlist, subckt)
    inp, out = bench.shifter(cdef)
    pl = pairs(net, cdef)
    text, index, sup = deck(netlist, net, cdef, subckt, corner_name, pl)
    m = spice.simulate(text, run_dir, name=f"estimate_{subckt}_{corner_name}")
    volts = {"lo": {}, "hi": {}}
    for n, k in index.items():
        for s in volts:
            volts[s][n] = 0.0 if n == cdef.ground.name else sup[n] if n in sup else m.get(f"v_{s}_{k}")
    lost = [n for s in volts for n, x in volts[s].items() if x is None]
    if lost:
        raise FlowError(f"estimate of {subckt} at {corner_name}: no operating point of {lost[0]} "
                        f"(log: {Path(run_dir) / f'estimate_{subckt}_{corner_name}.log'})")
    supply_of_pin = {p.name: p.supply for p in cdef.powers}
    caps = net["caps"] + [(out, cdef.ground.name, bench.LOAD_F)]
    dv = {n: volts["hi"][n] - volts["lo"][n] for n in index}
    floor = SWING_FRAC * min(sup.values())
    res = {f"e_{k}_{s}": 0.0 for k in ("dyn", "sc") for s in bench.SUPPLY_NETS}
    res["nodes"], res["pairs"] = [], []
    for n in sorted(index):
        if n in sup or n == cdef.ground.name or n == inp:
            continue
        ctot = sum(c for a, b, c in caps if n in (a, b) and a != b)
        high = max(volts["lo"][n], volts["hi"][n])
        s = min(sup, key=lambda p: abs(sup[p] - high))
        swings = abs(dv[n]) > floor
        res["nodes"].append((n, ctot, volts["lo"][n], volts["hi"][n], supply_of_pin[s] if swings else None))
        if not swings:
            continue
        sign = 1.0 if dv[n] > 0 else -1.0          # n rises on the input's rising edge, or on its fall
        q = sum(c * sign * (dv[n] - dv[b if a == n else a]) for a, b, c in caps if n in (a, b) and a != b)
        res[f"e_dyn_{supply_of_pin[s]}"] += q * sup[s]
    for j, (g, node_, rail, ns, ps) in enumerate(pl):
        vs = sup[rail]
        fit = {}
        for kind, devs in (("n", ns), ("p", ps)):
            cur = [abs(sum(m[f"i_t{j}{kind}{q}_{k}"] for k in range(len(devs)))) for q in range(2)]
            v1, v2 = (f * vs for f in VGS_POINTS)
            root = (cur[1] ** 0.5 - cur[0] ** 0.5) / (v2 - v1)      # sqrt(beta / 2)
            fit[kind] = (2 * root ** 2, v1 - cur[0] ** 0.5 / root)
        beta = min(fit["n"][0], fit["p"][0])
        vt = (fit["n"][1] + fit["p"][1]) / 2
        e = beta / 12 * max(vs - 2 * vt, 0.0) ** 3 * bench.RAMP
        res["pairs"].append((g, node_, supply_of_pin[rail], beta, vt))
        res[f"e_sc_{supply_of_pin[rail]}"] += e
    return res
