"""This path's step control against fixed 0.25 ps references (sim.REFERENCE):
every cell at the given corners, at the fastest and slowest slew (each with the
smallest and the largest load) and the report's bench point, in one deck per cell
and corner; prints the worst error per entry type and the ngspice CPU time of
each setting (run one setting at a time, -j 1, for times that are its own).

    python3 tests/xcheck/accuracy.py [--corners typ slow] [--out DIR] [--reuse]

--reuse: a deck whose text and outputs are already in its folder is not run again
(the reference runs take most of the time).

Settings: sim.STEPS (batched, as the gates run it), and the setting it replaced
(fixed 2 ps ceiling at ngspice's default tolerances, one deck per point)."""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE.parent.parent / "flow"))
import common  # noqa: E402
from xcheck import definition, sim  # noqa: E402

SLEWS = (0.0186, 2.5074)            # ns: the fastest and slowest slew index
LOADS = (0.001, 0.108)              # pF: the smallest and largest load index
BENCH = (0.6, 0.005)                # ns, pF: the report's bench point
POINTS = [(s, c) for s in SLEWS for c in LOADS] + [BENCH]
CORNERS = {"typ": "typ_1p20V_3p30V_25C", "slow": "slow_1p08V_3p00V_125C",
           "fast": "fast_1p32V_3p60V_m40C"}
# the setting this path used before (ngspice defaults reltol 1e-3, chgtol 1e-14, trtol 7)
FIXED_2PS = sim.Steps(tmax=2e-12, reltol=1e-3, chgtol=1e-14, trtol=7)


def cpu():
    """CPU seconds of this process's finished children (the ngspice runs)."""
    t = os.times()
    return t.children_user + t.children_system


def run(cell, corner, steps, batched, run_dir):
    """({point: measure result}, CPU seconds of ngspice)."""
    c = definition.read(cell)
    args = (common.BUILD / "pex" / f"{cell}.spice", cell, c.ports(), c.inp, c.out,
            c.rail(c.inp), c.rail(c.out), corner)
    t0 = cpu()
    if batched:
        res = sim.measure_points(*args, POINTS, run_dir, steps)
    else:
        res = {p: sim.measure_points(*args, [p], Path(run_dir) / f"p{k}", steps)[p]
               for k, p in enumerate(POINTS)}
    return res, cpu() - t0


def reusing(run_ngspice):
    """run_ngspice that skips a deck whose text and outputs its folder already holds."""
    def run_or_reuse(deck, run_dir, name, outputs):
        d = Path(run_dir)
        if (d / f"{name}.sp").is_file() and (d / f"{name}.sp").read_text() == deck and \
                all((d / o).is_file() for o in outputs):
            return d / f"{name}.log"
        return run_ngspice(deck, run_dir, name, outputs)
    return run_or_reuse


def errors(got, ref):
    """{entry type: worst |error|} of one run against the reference: delays and
    transitions relative, energies relative (where |ref| > 10 fJ) and absolute (J),
    input charge relative."""
    worst = {}

    def note(key, value):
        worst[key] = max(worst.get(key, 0.0), value)
    for p, r in ref.items():
        for e in ("rise", "fall"):
            a, b = got[p][e], r[e]
            note("delay", abs(a["delay"] / b["delay"] - 1))
            note("transition", abs(a["transition"] / b["transition"] - 1))
            note("input charge", abs(a["charge_in"] / b["charge_in"] - 1))
            for pin, q in b["energy"].items():
                d = abs(a["energy"][pin] - q)
                note(f"energy {pin} abs", d)
                if abs(q) > 1e-14:
                    note(f"energy {pin} rel", d / abs(q))
    return worst


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corners", nargs="+", default=["typ", "slow"])
    ap.add_argument("--cells", nargs="+", default=common.cells())
    ap.add_argument("--out", default=str(common.BUILD / "xcheck_accuracy"))
    ap.add_argument("-j", type=int, default=1)
    ap.add_argument("--steps", nargs="*", default=[], metavar="TMAX_PS:RELTOL:CHGTOL:TRTOL",
                    help="further settings to try, batched")
    ap.add_argument("--reuse", action="store_true")
    a = ap.parse_args()
    if a.reuse:
        sim.run_ngspice = reusing(sim.run_ngspice)
    out = Path(a.out)
    settings = {"reference 0.25 ps": (sim.REFERENCE, True), "STEPS batched": (sim.STEPS, True),
                "2 ps fixed, one deck a point": (FIXED_2PS, False)}
    for text in a.steps:
        tmax, reltol, chgtol, trtol = (float(x) for x in text.split(":"))
        settings[f"try {text}"] = (sim.Steps(tmax * 1e-12, reltol, chgtol, trtol), True)
    jobs = [(cell, word, name) for cell in a.cells for word in a.corners for name in settings]
    with ThreadPoolExecutor(max_workers=a.j) as pool:
        done = dict(zip(jobs, pool.map(
            lambda j: run(j[0], CORNERS[j[1]], *settings[j[2]], out / j[0] / j[1] / j[2].replace(' ', '_').replace(',', '')), jobs)))
    for name in list(settings)[1:]:
        worst, secs, ref_secs = {}, 0.0, 0.0
        for cell in a.cells:
            for word in a.corners:
                got, t = done[cell, word, name]
                ref, tr = done[cell, word, "reference 0.25 ps"]
                secs, ref_secs = secs + t, ref_secs + tr
                for k, v in errors(got, ref).items():
                    if v >= worst.get(k, (-1,))[0]:
                        worst[k] = (v, cell, word)
        print(f"{name}: {secs:.1f} s ngspice CPU (reference {ref_secs:.1f} s)")
        for k, (v, cell, word) in sorted(worst.items()):
            shown = f"{v * 1e18:.3g} aJ" if k.endswith("abs") else f"{v * 100:.4f} %"
            print(f"  {k:20s} {shown:>12s}  ({cell} {word})")


if __name__ == "__main__":
    main()
