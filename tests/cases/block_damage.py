"""Damaged copies and just-past values for the block gate (tests/gates/block.py),
made by scripted edits of the fresh run's outputs and of block/spec's values,
so they follow every run.

  spec_nudges        each value of block/spec one step up and one step down
                     (times 1 ps, capacitances 0.1 fF, fanout 1, derates 0.001;
                     the driving cell the next drive strength up and down in the
                     kit Liberty, its pin another pin of that cell)
  sdc_missing        the generated SDC without one of its constraints
  sdc_extra          the generated SDC with one constraint block/spec does not state
  settings_damages   the flow settings and what ORFS used, one field off each,
                     for every corner of block/spec
  spef_unannotated   a SPEF without one net's parasitics
  verilog_instance_removed / verilog_instance_added
                     a netlist with one instance of a master less / more
  verilog_master_removed
                     a netlist without any instance of a master
"""
import copy
import re
from pathlib import Path

TIME_STEP = 0.001    # ns (1 ps)
CAP_STEP = 0.0001    # pF (0.1 fF)
FANOUT_STEP = 1
DERATE_STEP = 0.001
# spec key: (step, the SDC command that carries it)
STEPS = {"clock_period": (TIME_STEP, "create_clock"), "input_delay": (TIME_STEP, "set_input_delay"),
         "output_delay": (TIME_STEP, "set_output_delay"), "output_load": (CAP_STEP, "set_load"),
         "max_transition": (TIME_STEP, "set_max_transition"),
         "max_capacitance": (CAP_STEP, "set_max_capacitance"),
         "max_fanout": (FANOUT_STEP, "set_max_fanout"),
         "derate_early": (DERATE_STEP, "set_timing_derate"),
         "derate_late": (DERATE_STEP, "set_timing_derate")}


def with_value(spec, key, value):
    s = copy.deepcopy(spec)
    s[key] = value
    return s


def liberty_cells(paths):
    """Cell names of Liberty files, with their pin names: {cell: [pins]}."""
    cells, cell = {}, None
    for p in paths:
        for m in re.finditer(r'^\s*(cell|pin)\s*\(\s*"?([^")\s]+)"?\s*\)', Path(p).read_text(errors="replace"), re.M):
            if m.group(1) == "cell":
                cell = m.group(2)
                cells[cell] = []
            elif cell:
                cells[cell].append(m.group(2))
    return cells


def drive_neighbours(cell, cells):
    """The next weaker and next stronger cell of the family cell_<N>."""
    m = re.fullmatch(r"(.*_)(\d+)", cell)
    if not m:
        raise ValueError(f"driving cell {cell} is not named FAMILY_<strength>")
    sizes = sorted(int(c[len(m.group(1)):]) for c in cells
                   if c.startswith(m.group(1)) and c[len(m.group(1)):].isdigit())
    i = sizes.index(int(m.group(2)))
    if i == 0 or i == len(sizes) - 1:
        raise ValueError(f"{cell} has no weaker or no stronger neighbour in {sizes}")
    return f"{m.group(1)}{sizes[i - 1]}", f"{m.group(1)}{sizes[i + 1]}"


def spec_nudges(spec, liberty_files):
    """[(name, spec copy, SDC command that must differ)]: each value one step
    up and one step down."""
    out = []
    for key, (step, cmd) in STEPS.items():
        for sign, tag in ((1, "+"), (-1, "-")):
            v = spec[key] + sign * step
            out.append((f"{key}{tag}{step:g}", with_value(spec, key, round(v, 9) if isinstance(v, float) else v), cmd))
    cells = liberty_cells(liberty_files)
    cell, pin = spec["driving_cell"]
    for other in drive_neighbours(cell, cells):
        out.append((f"driving_cell={other}", with_value(spec, "driving_cell", (other, pin)), "set_driving_cell"))
    other_pin = next(p for p in cells[cell] if p != pin)
    out.append((f"driving_pin={other_pin}", with_value(spec, "driving_cell", (cell, other_pin)), "set_driving_cell"))
    return out


def sdc_missing(sdc_text):
    """[(name, text, command)]: the SDC without one of its commands, for each."""
    lines = sdc_text.splitlines()
    out = []
    for i, line in enumerate(lines):
        if line.strip() and not line.startswith("#"):
            out.append((f"without `{' '.join(line.split()[:2])}`", "\n".join(lines[:i] + lines[i + 1:]) + "\n",
                        line.split()[0]))
    return out


def sdc_extra(sdc_text, spec):
    """[(name, text, command)]: the SDC plus one constraint block/spec does not state."""
    clk = spec["clock_port"]
    first_input = f"[lindex [delete_from_list [all_inputs] [get_ports {{{clk}}}]] 0]"
    extras = {
        "clock uncertainty": f"set_clock_uncertainty 0.001 [get_clocks {{{clk}}}]",
        "false path": f"set_false_path -from {first_input}",
        "input transition on the clock port": f"set_input_transition 0.05 [get_ports {{{clk}}}]",
    }
    return [(f"extra {name}", sdc_text + line + "\n", line.split()[0]) for name, line in extras.items()]


def our_view(files, corner):
    """Our coshift_<corner>_*.lib among a corner's Liberty files."""
    return next(f for f in files if Path(f).name.startswith(f"coshift_{corner}_"))


def settings_damages(spec, settings, observed, timing, other_point_libs):
    """[(name, settings, observed, timing)]: one field off each, every corner
    in turn. other_point_libs: {corner: a kit Liberty of that corner's name at
    another operating point}."""
    out = []

    def add(name, s=settings, o=observed, t=timing):
        out.append((name, s, o, t))
    for key, step in (("abc_clock_period_ps", 1.0), ("abc_load_ff", CAP_STEP * 1000)):
        for sign, tag in ((1, "+"), (-1, "-")):
            add(f"{key}{tag}{step:g}", o=dict(observed, **{key: observed[key] + sign * step}))
    add("abc_driver_cell other", o=dict(observed, abc_driver_cell=observed["abc_driver_cell"] + "_x"))
    corners = list(spec["corners"])
    for i, corner in enumerate(corners):
        # the corner's Liberty list with the next corner's coshift view for its own
        other = corners[(i + 1) % len(corners)]
        theirs = our_view(observed["liberty"][other], other)
        swapped = [theirs if f == our_view(observed["liberty"][corner], corner) else f
                   for f in observed["liberty"][corner]]
        add(f"ORFS {corner} read {Path(theirs).name}",
            o=dict(observed, liberty=dict(observed["liberty"], **{corner: swapped})))
        add(f"sta {corner} read {Path(theirs).name}",
            t=dict(timing, **{corner: dict(timing[corner], liberty=swapped)}))
        # the setting itself with the kit Liberty of another operating point
        key = f"{corner.upper()}_LIB_FILES"
        kit_libs = [f for f in settings[key].split() if not Path(f).name.startswith("coshift_")]
        moved = " ".join(other_point_libs[corner] if f in kit_libs else f for f in settings[key].split())
        add(f"{key} with {Path(other_point_libs[corner]).name}", s=dict(settings, **{key: moved}),
            o=dict(observed, liberty=dict(observed["liberty"], **{corner: moved.split()})),
            t=dict(timing, **{corner: dict(timing[corner], liberty=moved.split())}))
        add(f"ORFS missing corner {corner}",
            o=dict(observed, liberty={c: v for c, v in observed["liberty"].items() if c != corner}))
        add(f"sta missing corner {corner}", t={c: v for c, v in timing.items() if c != corner})
        add(f"{corner} timed with another SPEF",
            t=dict(timing, **{corner: dict(timing[corner], spef=timing[corner]["spef"] + ".old")}))
    # a corner block/spec does not name, with the first corner's files
    extra = "extra_" + "_".join(corners)
    add(f"ORFS extra corner {extra}",
        o=dict(observed, liberty=dict(observed["liberty"], **{extra: observed["liberty"][corners[0]]})))
    add(f"sta extra corner {extra}", t=dict(timing, **{extra: timing[corners[0]]}))
    rules = observed["rcx_rules"][0]
    add("RC rules other", o=dict(observed, rcx_rules=[str(Path(rules).with_name("other_" + Path(rules).name))]))
    add("RC rules twice", o=dict(observed, rcx_rules=[rules, rules]))
    return out


def spef_unannotated(src, dst):
    """Copy a SPEF without the *D_NET section of its first net with a driver;
    returns that net's name map entry."""
    text = Path(src).read_text()
    m = re.search(r"^\*D_NET (\S+) .*?^\*END\s*$\n?", text, re.M | re.S)
    if not m:
        raise ValueError(f"{src}: no *D_NET section")
    Path(dst).write_text(text[:m.start()] + text[m.end():])
    return m.group(1)


def _statement(text, master):
    """(start, end) of the first `master NAME (...);` statement, or None."""
    m = re.search(rf"^\s*{re.escape(master)}\s+\S+\s*\(.*?\);\s*$\n?", text, re.M | re.S)
    return (m.start(), m.end()) if m else None


def verilog_instance_removed(text, master):
    span = _statement(text, master)
    if span is None:
        raise ValueError(f"no {master} instance")
    return text[:span[0]] + text[span[1]:]


def verilog_instance_added(text, master):
    span = _statement(text, master)
    if span is None:
        raise ValueError(f"no {master} instance")
    s, e = span
    stmt = re.sub(rf"^(\s*{re.escape(master)}\s+)(\S+)", r"\1\2_extra", text[s:e], count=1)
    return text[:e] + stmt + text[e:]


def verilog_master_removed(text, master):
    """The netlist without any `master` instance (the design missing a cell)."""
    if _statement(text, master) is None:
        raise ValueError(f"no {master} instance")
    while _statement(text, master) is not None:
        text = verilog_instance_removed(text, master)
    return text
