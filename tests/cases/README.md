# tests/cases: inputs the project writes itself

Damaged copies are made by scripted edits of the freshly built cell (so they always track the
current layout and netlists); the scripts and small inputs they need live here.

Parameterised edits: a gate writes a small wrapper Tcl that sets the parameters and sources
the case, so each kind of damage is written once:
- `lsup_cm_x1_drc_limit_*.tcl` draw one dimension at its rule value + `EDIT(offset)` nm
  (0: at the limit, must pass; -5: one grid step past, must fail);
- `lsup_cm_x1_lvs_mn2_resize.tcl` (`dw`, `dl` in nm, one at a time; a longer gate moves
  the source column with it, so the contacts keep Cnt.f) and `lsup_cm_x1_lvs_mn1_redraw.tcl`
  (`mn1` = `lv` or `none`).
- `lsup_cm_x1_drc_no_substrate_tie.tcl`: the VSS substrate tie erased: LU.b alone;
  tests/gates/drc.py places it among clean copies to show the batch's spacing keeps their
  ties from hiding it.
- `lsup_fb_x1_lvs_fb_gate_mirror.tcl`: the user's planted fault, lsup_fb_x1's feedback PMOS
  MP31 with its gate moved from X to the mirror node MIR (one Via1 moved to a Metal2 wire
  on the free track 4); tests/gates/fault.py: the copy differs from the clean cell only
  there, LVS must mismatch, the VDDH current held 1 us after A rises must exceed the
  clean cell's.

Each layout script here plants a bug in a copy of a cell (a limit script: past the rule at EDIT(offset)
-5, at it at 0), so its first line says so: `# DELIBERATE TEST BUG (tests/cases, sourced after cells/CELL/CELL.tcl ...): what`.
`planted_bug.py` plant() is the one way a test plants a bug in a copy of the project's code (flow/,
the Makefile, .ci/run, cell scripts, tests/ code): the patch must match as often as asked, and the
copy then starts with the same marker in its own comment syntax; tests/gates/code_bugs.py holds
every planting site and every script here to it.

Every damaged layout meant for LVS or simulation is kit-DRC clean (run_drc.py, all
decks, plus NW.b1.nets and NW.b1.merged): it carries its damage and nothing a DRC run
would flag, so LVS alone has to catch it.  Magic erases a contact (pc, via1, hvndc) from
every plane it spans: an edit that takes a cut out paints the metal and poly it leaves
holed back whole.  tests/gates/drc.py DRC-checks every such copy, built the way its LVS or
fault gate builds it.

`liberty_damage.py` and `sim_damage.py` edit the built Liberty / netlists / Verilog in Python;
`pex_damage.py` the capacitors of an extracted netlist (tests/gates/parasitics.py: removed, one
net's removed, scaled, moved to another net, added on another pair or a net the layout lacks);
`block_damage.py` the block's SDC, routed netlist and VDDH cuts; `port_damage.py` the port list of any
view that lists a cell's ports (.subckt line, Verilog header, LEF PINs, Liberty pg_pins and pins),
on the spans tests/gates/lvs.py's readers give: two ports exchanged, one missing, one extra, the list
garbled. `report_damage.py` a report's markdown tables (removed, a cell garbled, a row deleted, a
header written backwards, cells replaced: tests/gates/hold.py and tail.py). `roadmap_plant.py` plants an
unbuilt roadmap ID's evidence in a copy of the tree, one function per evidence rule
(tests/gates/unmet.py).
