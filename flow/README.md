# flow/: the scripts behind the Makefile

Every script takes cell names (checked against cells/, unknown name = one-line error, exit 2),
finds the kit through `common.kit()` (missing kit = `nokit: ...`, exit 3), removes the output it
is about to rebuild once its inputs and tools are known good (`common.retire()`), and writes
through a temporary file and `common.publish()`, so that a failed run leaves no output to be
read as current. Tools run in a kept folder beside the output (`common.fresh_dir()`), so the
log an error names still exists after the run.

| script | input | output |
|---|---|---|
| layout.py CELL (runs Magic on flow/layout.tcl, which sources template/coshift_template.tcl and cells/CELL/CELL.tcl) | Magic Tcl layout | build/gds/CELL.gds, build/mag/CELL.mag |
| netlist.py CELL (xschem, the kit's xschemrc) | cells/CELL/CELL.sch | build/sch/CELL.spice (SPICE, X-devices), build/sch/CELL.cdl (CDL for KLayout LVS) |
| pex.py CELL (Magic, flow/pex.tcl) | build/gds/CELL.gds | build/pex/CELL.spice: R-less, C-extracted netlist, subckt pins `A X VDD VDDH VSS` |
| drc.py CELL... | build/gds | kit run_drc.py, counts from the lyrdb; contexts: cell alone, between kit cells (row, flipped, mirrored, stacked between flipped kit rows), 2x3 array, two rows on a shared VSS rail with one VDDH net (shared_vss; with two VDDH nets it must fail, gates only); adds NW.b1.nets and NW.b1.merged (touching NWells) from one net extraction (see its docstring) |
| lvs.py CELL... | build/gds + build/sch/CELL.cdl | kit run_lvs.py (deep), result read from the lvsdb |
| lef.py | build/gds | build/views/coshift.lef |
| char.py --corner C | build/pex | build/views/coshift_C.lib: 6x6 NLDM tables, every edge from the settled DC state it leaves, energy over spice.ENERGY_WINDOW_NS, leakage from the operating point |
| verilog.py --lib L | cells/*/CELL.v + Liberty | build/views/coshift.v (specify delays: the typ Liberty at the bench point, 0.6 ns / 5 fF) |
| block.py | block/spec + build/views, build/gds, build/sch | build/block/: the SDC generated from block/spec, the ORFS run, OpenSTA per corner with the SPEF (block/sta.tcl), merged GDS with DRC and LVS, a VDDH-open copy per shifter row, result.json |
| libcheck.py FILE... | Liberty | one line per missing pg_pin, voltage_map, related_power_pin, level-shifter attribute or malformed table |
| bench.py | build/pex (or the kit's netlist for sg13g2_LevelUp) | the one bench: the documents' pulse for the sampled output, and one settled rising and one settled falling 1 ns edge into 5 fF for delays, energy per supply per edge and static currents (operating point); runs the Verilog view with specify delays (iverilog -gspecify) on the same pulse |
| report.py CELL... | bench.py results | reports/CELL.md and the CELL rows of tests/unmet.tsv; `--check` also compares the figures with views/ Liberty at the bench point |
| xor_kit.py | build/gds | Activ/GatPoly/Metal1 XOR against every kit cell; exit 1 if one is equal |
| spice.py (module) | a deck | the one ngspice runner: private folder, kit .spiceinit, one thread |
| common.py (module) | | kit lookup (NoKit), one-line errors (FlowError), tool runs, publish() |

Pin order of every cell's subcircuit: inputs, outputs, then `VDD VDDH VSS`
(lsup_cm_x1: `A X VDD VDDH VSS`). VDD is the row's 1.2 V supply (VDDL), VDDH the 3.3 V supply.
