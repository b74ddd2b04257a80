"""Damaged copies for the simulation gate (tests/gates/sim.py), made by scripted
edits of the freshly extracted netlist and of the cell's Verilog model, so they
follow every re-extraction.  Each must make the bench check fail.

  input_inner_swap  the HV NMOS whose gate is the input A (MN2) gets the inner
                    node AN (the input inverter's output) on its gate instead
  supplies_swap     VDD and VDDH exchanged inside the cell (pins keep their names)
  model_inverted    the Verilog model says X = !A (buf -> not)
  model_glitch      the Verilog model shows the wrong level for 1 ns, starting 1 ns
                    after every input edge, and the right one again after it (the
                    level 4 ns after the edge and the first change's delay stay right)
  input_delayed     a matched lossless line of delay TD and a unit buffer between the
                    pin A and the cell's A net: every delay grows by TD, the supplies see
                    the same edges
                    (the gate passes the cell's own delay: a copy with 2x the delay)
  vddh_doubled      a current-controlled source draws from VDDH again whatever the
                    cell draws: 2x the VDDH energy and static current, same delays
  specify_scaled    the Verilog view's specify delays of the cell times a factor
Works on a flat netlist or on one whose devices are subcells named after the
kit device (Magic's gencell cells): the device is found by the called name.
"""
import re
from pathlib import Path


def _join(text):
    return re.sub(r"\n\+", " ", text)


def _top(lines, cell):
    """Index range (start, end) of .subckt cell ... .ends."""
    start = next(i for i, ln in enumerate(lines) if re.match(rf"\s*\.subckt\s+{re.escape(cell)}\b", ln, re.I))
    end = next(i for i in range(start, len(lines)) if re.match(r"\s*\.ends", lines[i], re.I))
    return start, end


def _calls(lines, start, end):
    """(index, tokens) of X lines in the range; tokens without key=value params."""
    out = []
    for i in range(start + 1, end):
        tok = lines[i].split()
        if tok and tok[0][0] in "Xx":
            out.append((i, [t for t in tok if "=" not in t]))
    return out


def input_inner_swap(src, dst, cell, inp="A"):
    lines = _join(Path(src).read_text()).splitlines()
    s, e = _top(lines, cell)
    calls = _calls(lines, s, e)
    # the input inverter's NMOS: an LV NMOS with A among its nets; AN is its other non-supply net
    inv = [t for _, t in calls if "lv_nmos" in t[-1] and inp in t[1:-1]]
    if not inv:
        raise ValueError(f"{src}: no LV NMOS on input {inp}")
    nets = inv[0][1:-1]
    inner = [n for n in nets if n != inp and n.upper() not in ("VSS", "0", "GND")]
    if not inner:
        raise ValueError(f"{src}: no inner node on the input inverter")
    hv = [(i, t) for i, t in calls if "hv_nmos" in t[-1] and inp in t[1:-1]]
    if len(hv) != 1:
        raise ValueError(f"{src}: expected one HV NMOS on input {inp}, found {len(hv)}")
    i, t = hv[0]
    tok = lines[i].split()
    tok = [inner[0] if (k > 0 and x == inp) else x for k, x in enumerate(tok)]
    lines[i] = " ".join(tok)
    Path(dst).write_text("\n".join(lines) + "\n")
    return f"{t[0]}: gate {inp} -> {inner[0]}"


def supplies_swap(src, dst, cell, a="VDD", b="VDDH"):
    """Swap the two supply nets inside the cell (the bench connects ports by
    name, so swapping names on the port line alone would change nothing): every
    device and capacitor on VDD now hangs on the pin VDDH and the other way round."""
    lines = _join(Path(src).read_text()).splitlines()
    s, e = _top(lines, cell)
    n = 0
    for i in range(s + 1, e):
        tok = lines[i].split()
        new = [b if x == a else a if x == b else x for x in tok]
        n += new != tok
        lines[i] = " ".join(new)
    if not n:
        raise ValueError(f"{src}: subckt {cell} has no net {a} or {b} inside")
    Path(dst).write_text("\n".join(lines) + "\n")
    return f"nets {a} <-> {b} on {n} lines"


def _edit_module(src, dst, module, pattern, repl, what):
    """Copy src to dst with `pattern` replaced inside `module` only; ValueError if absent."""
    text = Path(src).read_text()
    m = re.search(rf"module\s+{re.escape(module)}\b.*?endmodule", text, re.S)
    if not m:
        raise ValueError(f"{src}: no module {module}")
    body, n = re.subn(pattern, repl, m.group(0))
    if not n:
        raise ValueError(f"{src}: module {module} has no {what}")
    Path(dst).write_text(text[:m.start()] + body + text[m.end():])
    return n


def _edit_buf(src, dst, module, repl):
    """Copy src to dst with the module's one buf primitive `buf (OUT, IN);` replaced
    by repl(match) (groups: OUT, IN)."""
    n = _edit_module(src, dst, module, r"\bbuf\s*\(\s*(\w+)\s*,\s*(\w+)\s*\)\s*;", repl, "buf primitive")
    if n != 1:
        raise ValueError(f"{src}: expected one buf primitive in {module}, found {n}")


def model_inverted(src, dst, module):
    _edit_buf(src, dst, module, lambda m: f"not ({m.group(1)}, {m.group(2)});")
    return "buf -> not"


def model_glitch(src, dst, module, start=1.0, width=1.0):
    """Times in the view's unit (flow/verilog.py writes `timescale 1ns/1ps); the
    input's start value at time 0 is no edge."""
    def glitch(m):
        out, inp = m.group(1), m.group(2)
        return (f"buf ({out}_right, {inp});\n"
                f"\treg {out}_wrong = 1'b0;\n"
                f"\talways @({inp}) if ($time > 0) begin\n"
                f"\t\t#{start} {out}_wrong = 1'b1;\n"
                f"\t\t#{width} {out}_wrong = 1'b0;\n"
                f"\tend\n"
                f"\txor ({out}, {out}_right, {out}_wrong);")
    _edit_buf(src, dst, module, glitch)
    return f"wrong level for {width} ns from {start} ns after every input edge"


def _rename_net(lines, start, end, net, new):
    """Rename `net` to `new` on every line inside the subckt body (ports keep their name)."""
    n = 0
    for i in range(start + 1, end):
        tok = lines[i].split()
        renamed = [new if x == net else x for x in tok]
        n += renamed != tok
        lines[i] = " ".join(renamed)
    if not n:
        raise ValueError(f"subckt has no net {net} inside")


def input_delayed(src, dst, cell, td, inp="A"):
    lines = _join(Path(src).read_text()).splitlines()
    s, e = _top(lines, cell)
    _rename_net(lines, s, e, inp, f"{inp}_late")
    # the line ends in its own resistance only (no reflection); a unit buffer
    # drives the cell's net, so the cell's input capacitance does not load the line
    z0 = "1k"
    lines[e:e] = [f"T_late {inp} 0 {inp}_line 0 Z0={z0} TD={td:.6g}", f"R_late {inp}_line 0 {z0}",
                  f"E_late {inp}_late 0 {inp}_line 0 1"]
    Path(dst).write_text("\n".join(lines) + "\n")
    return f"{inp} delayed by {td * 1e12:.1f} ps through a matched line"


def vddh_doubled(src, dst, cell, supply="VDDH"):
    lines = _join(Path(src).read_text()).splitlines()
    s, e = _top(lines, cell)
    _rename_net(lines, s, e, supply, f"{supply}_in")
    lines[e:e] = [f"V_sense {supply} {supply}_in 0", f"F_twice {supply} 0 V_sense 1"]
    Path(dst).write_text("\n".join(lines) + "\n")
    return f"{supply} current drawn twice"


def specify_scaled(src, dst, module, factor):
    _edit_module(src, dst, module, r"(=>\s*\w+\s*\)\s*=\s*\()([-+0-9.eE]+)\s*,\s*([-+0-9.eE]+)",
                 lambda d: f"{d.group(1)}{float(d.group(2)) * factor:.6g}, {float(d.group(3)) * factor:.6g}",
                 "specify delay")
    return f"specify delays x{factor}"
