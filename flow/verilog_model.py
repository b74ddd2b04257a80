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
    vh = result["vout"]
    for (t, a, vx), want in zip(result["samples"], model["samples"]):
        if vx is None:
            continue
        got = "1" if vx >= 0.9 * vh else "0" if vx <= 0.1 * vh else "x"
        if got == "x":
            bad.append(f"t={t * 1e9:.0f} ns: output {vx:.3f} V not within 10 % of a rail (0..{vh} V)")
        elif got != want:
            bad.append(f"t={t * 1e9:.0f} ns: input {a}, output {vx:.3f} V is {got}, model says {want}")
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
