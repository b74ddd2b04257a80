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
  vddh_cuts_removed / vddh_cut_added / vddh_cut_off_strap / vddh_strap_width
                     a copy of the block layout in which one instance's VDDH
                     track has N Via2 cuts fewer, one more (half a pitch past
                     its first), or one cut moved half its height off the
                     strap; or the strap over it drawn another width
"""
import copy
import re
from pathlib import Path

import block as flow_block  # flow/ is on sys.path (tests/run.py)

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


def _instance_track(ly, vddh, instance):
    """(top cell, the instance's placed VDDH track, its cuts left to right) in
    a copy of the block layout."""
    top, cells = flow_block.block_cells(ly, vddh, "block layout")
    inst = next((i for row in flow_block.master_rows(top, cells) for _, i in row
                 if flow_block.instance_name(i) == instance), None)
    if inst is None:
        raise ValueError(f"no VDDH master instance {instance} in the block layout")
    track, items = flow_block.track_cuts(ly, top, cells, vddh, inst)
    if not items:
        raise ValueError(f"{instance} has no Via2 cut on its VDDH track")
    return top, track, items


def _instance_cuts(ly, vddh, instance):
    top, _, items = _instance_track(ly, vddh, instance)
    return top, items


def vddh_cuts_removed(layout, vddh, instance, n):
    """A copy of the block layout without the first (leftmost) n Via2 cuts of
    `instance`'s VDDH track."""
    ly = layout.dup()
    _, items = _instance_cuts(ly, vddh, instance)
    if n > len(items):
        raise ValueError(f"{instance} has {len(items)} cuts, not {n} to remove")
    flow_block.remove_cuts(items[:n])
    return ly


def _moved(ly, top, item, dx, dy, keep):
    """Put the cut `item` (a via instance or a Via2 shape) dx, dy dbu away:
    a copy beside it (keep) or the cut itself."""
    import klayout.db as kdb
    inst, shape = item
    t = kdb.Trans(kdb.Vector(dx, dy))
    if inst is not None:
        if keep:
            top.insert(inst.cell_inst.dup()).transform(t)
        else:
            inst.transform(t)
    elif keep:
        top.shapes(ly.find_layer(*flow_block.VIA2)).insert(shape.polygon.transformed(t))
    else:
        shape.transform(t)


def vddh_cut_added(layout, vddh, instance):
    """A copy of the block layout with one Via2 cut more on `instance`'s VDDH
    track, under the strap: a copy of its first cut half a pitch to the right
    (between its first two, clear of both)."""
    ly = layout.dup()
    top, items = _instance_cuts(ly, vddh, instance)
    _moved(ly, top, items[0], int(round(flow_block.VDDH_CUT_PITCH_UM / 2 / ly.dbu)), 0, keep=True)
    return ly


def vddh_cut_off_strap(layout, vddh, instance, cut_um):
    """A copy of the block layout in which `instance`'s first Via2 cut is moved
    up by half its height (cut_um: (w, h)): still on the track, no longer inside
    the strap."""
    ly = layout.dup()
    top, items = _instance_cuts(ly, vddh, instance)
    _moved(ly, top, items[0], 0, int(round(cut_um[1] / 2 / ly.dbu)), keep=False)
    return ly


def vddh_strap_width(layout, vddh, instance, width_um):
    """A copy of the block layout in which the VDDH strap over `instance` (the
    top cell's Metal3 VDDH paths crossing its track) is width_um wide, on the
    same centre line."""
    import klayout.db as kdb
    ly = layout.dup()
    top, track, _ = _instance_track(ly, vddh, instance)
    m3 = ly.find_layer(*flow_block.METAL3)
    changed = 0
    for sh in top.shapes(m3).each():
        if sh.is_path() and sh.property(flow_block.NET_NAME_PROPERTY) == flow_block.TRACK_NET \
                and not kdb.Region(sh.polygon).interacting(track).is_empty():
            sh.path_width = int(round(width_um / ly.dbu))
            changed += 1
    if not changed:
        raise ValueError(f"no VDDH Metal3 path over {instance}'s track")
    return ly
