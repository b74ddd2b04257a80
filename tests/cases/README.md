# tests/cases: inputs the project writes itself

Damaged copies are made by scripted edits of the freshly built cell (so they always track the
current layout and netlists); the scripts and small inputs they need live here.

Parameterised edits: a gate writes a small wrapper Tcl that sets the parameters and sources
the case, so each kind of damage is written once:
- `lsup_cm_x1_drc_limit_*.tcl` draw one dimension at its rule value + `EDIT(offset)` nm
  (0: at the limit, must pass; -5: one grid step past, must fail);
- `lsup_cm_x1_lvs_mn2_resize.tcl` (`dw`, `dl` in nm) and `lsup_cm_x1_lvs_mn1_redraw.tcl`
  (`mn1` = `lv` or `none`).
- `lsup_fb_x1_lvs_fb_gate_mirror.tcl`: the user's planted fault, lsup_fb_x1's feedback PMOS
  MP31 with its gate moved from X to the mirror node MIR (`node` = `mir`, default, or `dio`,
  the diode node); tests/gates/fault.py: LVS must mismatch, the VDDH current held 1 us after
  A rises must exceed the clean cell's.
`liberty_damage.py` and `sim_damage.py` edit the built Liberty / netlists / Verilog in Python;
`block_damage.py` the block's SDC and routed netlist.
