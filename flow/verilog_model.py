"""The Verilog model against a bench result: the model run with iverilog on the
bench's pulse (specify delays applied), and the check of a bench or pulse
result against it or against the definition's function."""
import re
import subprocess
from pathlib import Path

from common import FlowError, tool
from bench import EDGE_TIMES, RAMP, SAMPLE_TIMES, input_level, shifter


def function_model(cdef, result):
    """The definition's function as a model run: the output value ('0'/'1') each
    sample of `result` must show (for check() without a Verilog view)."""
    inp, out = shifter(cdef)
    return {"samples": [str(cdef.output_value(out, {inp: a})) for _, a, _ in result["samples"]]}


def function_problems(cdef, result):
    """Problems of a bench or pulse result as a working cell: every figure measured,
    every sample within 10 % of the rail the definition's function gives."""
    return check(result, function_model(cdef, result))


def input_events():
    """(time s, input edge 'rise'/'fall') of the pulse input's mid-swing crossings:
    edge start + half the 1 ns ramp, where the Verilog model's input switches."""
    return [(t + RAMP / 2, "rise" if input_level(t) else "fall") for t in EDGE_TIMES]


def model_run(verilog, module, run_dir, inp, out):
    """Evaluate the Verilog model with iverilog, specify delays applied
    (-gspecify), on the bench's pulse stimulus.  Returns {'samples': the model's
    output at every sample time ('0'/'1'/'x'/'z'), 'changes': [(time s, value)]
    of every output change}."""
    verilog = Path(verilog)
    if not verilog.is_file():
        raise FlowError(f"missing Verilog model {verilog}")
    run_dir = Path(run_dir).resolve()        # vvp runs inside it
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


def edge_index(t):
    """How many of the pulse's input edges (input_events()) lie at or before time t:
    a change at index k lies between input edge k (1-based) and the next one."""
    return sum(1 for te, _ in input_events() if te <= t)


def model_delays(model):
    """[(input edge time s, input edge, delay s or None)]: for each input edge the
    model's first output change before the next input edge."""
    events = input_events()
    out = []
    for k, (t, e) in enumerate(events):
        after = [tc for tc, _ in model["changes"] if edge_index(tc) == k + 1]
        out.append((t, e, after[0] - t if after else None))
    return out


def model_transitions(model):
    """The model's output changes that a netlist crossing must match: all of them
    but the first when it comes before the first input edge (the model's output
    starts unknown, 'x', and that change sets its starting level, which the first
    sample compares with the netlist's operating point)."""
    changes = list(model["changes"])
    if changes and edge_index(changes[0][0]) == 0:
        changes = changes[1:]
    return changes


def transition_problems(result, model, delay_tol=None):
    """Every output change of the model against the extracted netlist's crossings
    of 50 % of its output swing on the same pulse (result['crossings']): the same
    count, the same values in the same order, each between the same two input
    edges.  With delay_tol = (rel, abs), each model change's delay from its input
    edge must equal the delay the netlist's settled edge instance measured for
    that input edge (delay_rise / delay_fall): the specify delay is the Liberty's
    figure, taken from the settled state, while a pulse crossing depends on the
    pulse's history (lsup_fb_x1 at typ: rise 889 ps after 5 ns low, 988 ps settled)."""
    if result.get("crossings") is None:
        return ["not measured: crossings (the output's crossings on the pulse)"]
    net = [(float(t), str(v)) for t, v in result["crossings"]]
    ours = model_transitions(model)
    events = input_events()

    def where(t):
        k = edge_index(t)
        return f"after input edge {k} ({events[k - 1][1]} at {events[k - 1][0] * 1e9:.1f} ns)" if k \
            else "before the first input edge"
    bad = []
    if len(ours) != len(net):
        bad.append(f"output changes: model {len(ours)}, extracted netlist {len(net)} (crossings of 50 %)")
    for n, ((tm, vm), (tn, vn)) in enumerate(zip(ours, net), 1):
        if vm != vn:
            bad.append(f"output change {n}: extracted netlist to {vn} at {tn * 1e9:.3f} ns, "
                       f"model says {vm} at {tm * 1e9:.3f} ns")
        if edge_index(tm) != edge_index(tn):
            bad.append(f"output change {n} in another window: model at {tm * 1e9:.3f} ns {where(tm)}, "
                       f"extracted netlist at {tn * 1e9:.3f} ns {where(tn)}")
    if delay_tol and not result["missing"]:
        rel, floor = delay_tol
        for n, (tm, _) in enumerate(ours, 1):
            k = edge_index(tm)
            if k == 0:
                continue                  # a change before any input edge: counted above
            t, e = events[k - 1]
            # the first input edge leaves the operating point, as the settled edge
            # instance does: there the pulse crossing's delay must agree too
            refs = [("settled edge", result[f"delay_{e}"])]
            if k == 1 and n <= len(net) and edge_index(net[n - 1][0]) == 1:
                refs.append(("on the pulse, from the operating point", net[n - 1][0] - t))
            for what, spice_d in refs:
                if abs(tm - t - spice_d) > max(floor, rel * spice_d):
                    bad.append(f"output change {n}: model delay after input {e} at {t * 1e9:.1f} ns "
                               f"{(tm - t) * 1e12:.1f} ps, extracted netlist ({what}) {spice_d * 1e12:.1f} ps")
    return bad


def check(result, model, delay_tol=None):
    """Problems (list of one-line strings) with a bench result against a model run:
    every figure must have been measured; every sample must be a full-swing level
    (within 10 % of a rail) equal to the model's value; with a Verilog model run
    (its 'changes'), every output change as transition_problems() says."""
    bad = [f"not measured: {', '.join(result['missing'])}"] if result["missing"] else []
    vh = result["vout"]
    if [round(t, 15) for t, _, _ in result["samples"]] != [round(t, 15) for t in SAMPLE_TIMES]:
        return bad + [f"samples at {[t for t, _, _ in result['samples']]} s, not the bench's {SAMPLE_TIMES}"]
    for (t, a, vx), want in zip(result["samples"], model["samples"]):
        if vx is None:
            continue
        got = "1" if vx >= 0.9 * vh else "0" if vx <= 0.1 * vh else "x"
        if got == "x":
            bad.append(f"t={t * 1e9:.0f} ns: output {vx:.3f} V not within 10 % of a rail (0..{vh} V)")
        elif got != want:
            bad.append(f"t={t * 1e9:.0f} ns: input {a}, output {vx:.3f} V is {got}, model says {want}")
    if "changes" in model:
        bad += transition_problems(result, model, delay_tol)
    return bad
