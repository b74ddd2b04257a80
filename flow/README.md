# flow/: the scripts behind the Makefile

A cell is its folder: cells/CELL/ holds the definition CELL.json (flow/celldef.py: pins in
subcircuit order with direction, related power and ground pin of each signal pin, the supply
each power pin carries, each output's function, the kind LH/HL/iso/tie/fill/tap, the kit cell
it is compared with and the reference document's netlist label), the xschem schematic and
symbol, the Magic layout script and the functional Verilog.  Nothing in flow/ names a cell or
one cell's pins: LEF, Liberty, Verilog, benches, reports and the block read the definition;
the symbol, the extracted netlist and the Verilog model are checked against it.  Every view
that lists a cell's ports lists them in the definition's order (the Liberty its pg_pins, then its
pins, each in that order; tests/gates/lvs.py gate_lvs_views_port_order).  A bad
definition is one line, `error: bad cell definition PATH: ...` (exit 2).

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
| pex.py CELL (Magic, flow/pex.tcl) | build/gds/CELL.gds | build/pex/CELL.spice: R-less, C-extracted netlist, subckt pins in the definition's order; a netlist without any capacitor is refused (one line naming the log; tests/xcheck extracts the layout again and compares every net) |
| drc.py CELL... | build/gds | one kit run_drc.py over all cells x contexts (check_batch: each placement with its own cell copies, 2 x LU.a apart, markers mapped back to cell and context); contexts: cell alone, between kit cells (row, flipped, mirrored, stacked between flipped kit rows), 2x3 array, two rows on a shared VSS rail with one VDDH net (shared_vss; with two VDDH nets it must fail, gates only); adds NW.b1.nets and NW.b1.merged (touching NWells) from one net extraction (see its docstring); output build/drc/batch.gds, build/drc/run/ |
| lvs.py CELL... | build/gds + build/sch/CELL.cdl | kit run_lvs.py (deep), result read from the lvsdb; the CDL's .subckt line against the definition's pin order (the deck does not see the order) |
| lef.py | build/gds | build/views/coshift.lef |
| char.py --corner C | build/pex + definitions | build/views/coshift_C.lib: one 6x6 NLDM timing and power group per arc of the definition (an output and each input of its function, the other inputs held where it switches), every edge from the settled DC state it leaves, energy over spice.ENERGY_WINDOW_NS, leakage per input state from an operating-point deck; pg_pins and pins in the definition's order; max_transition / max_capacitance from the characterisation (limits()); beside the slew decks one deck with the bench's pulse instance; writes build/char/C.bench.json (the bench's result per cell, the keys of bench.measure()) after the Liberty; every transient's operating point checked against the leakage deck (1 %) |
| verilog.py --lib L | cells/*/CELL.v + Liberty | build/views/coshift.v (specify delays: the typ Liberty at the bench point, 0.6 ns / 5 fF); a model whose header `module CELL (...)` is not the definition's signal pins in its order, or that declares them with other directions, is refused (one line naming the file) |
| block.py [--library build] | block/spec + LIB/views (LEF, three corners' Liberty), LIB/gds, LIB/sch; masters and VDDH pins from the cells' definitions | build/block/: the SDC generated from block/spec, the ORFS run, OpenSTA per corner (typ, slow, fast) with the SPEF (block/sta.tcl), merged GDS with DRC and LVS, one LVS run of a VDDH-open copy per row and master beside an unchanged copy (each its own circuit), the VDDH Via2 cut count per VDDH master instance (vddh_cuts in result.json), OpenSTA in one session per corner (block/sta.tcl reads a case list), result.json |
| libcheck.py FILE... | Liberty | one line per missing pg_pin, voltage_map, related_power_pin, level-shifter attribute or malformed table |
| bench.py CELL [--kit] | build/pex (or, with --kit, the kit cell of the definition from the kit's netlist) | the one bench: the documents' pulse for the sampled output, and one settled rising and one settled falling 1 ns edge into 5 fF for delays, energy per supply per edge and static currents (operating point); runs the Verilog view with specify delays (iverilog -gspecify) on the same pulse; measure_pulse: one instance on the pulse (Monte-Carlo); one deck writer (deck()) for the Liberty's, the bench's, the pulse and Monte-Carlo decks; results carry `crossings`, every 50 % crossing of the pulse instance's output; deck(tail_ns=...)/measure_tail(): the settled edges run on to spice.TAIL_NS, each supply's energy after the window and over the tail's last decade; hold_deck()/held(): one instance's edge from its settled state, then held (any kit MOS section, temperature, supplies), each supply's current a given time after the edge; with seeds, one ngspice run sourcing the circuit once per seed (`setseed N`) |
| report.py CELL... (`make report`) | build/views/coshift_CORNER.lib (our bench figures at the index point), tests/fixtures/kit_cells.json (kit columns), build/pex (lowest VDDL, Monte-Carlo, estimates, energy after the window, held input: the kit's five MOS sections and 40 mismatch samples), build/gds (area), reports/CELL.md (the lowest-VDDL start) | build/reports/CELL.md, README.md (ranking), unmet.tsv (the cells' rows), report.json (the data the tables are rendered from); `--publish` copies them to reports/ and merges the rows into tests/unmet.tsv (`make`); `--check` compares build/reports with reports/ and tests/unmet.tsv; `--mc N` N samples of each cell and its kit cell to build/mc/CELL.md (`make mc`: 200) |
| kitcells.py (`make kit-fixture`) | the kit cells named by cells/*/CELL.json "kit_cell", the kit's netlist and GDS | tests/fixtures/kit_cells.json: per kit cell bench figures at every corner, lowest VDDL (bisection, every point), 50 Monte-Carlo samples, area; origin (kit CHANGELOG heading and versions.txt sha256, ngspice version, the bench and Monte-Carlo decks' settings lines, netlist/GDS paths and sha256, command, date); sample()/sample_problems(): the fixed sample CI re-simulates |
| estimate.py (module) | build/pex + operating points | alpha C V^2 f and short-circuit (F7) energy per cycle per supply, context for reports/ |
| xor_kit.py | build/gds | Activ/GatPoly/Metal1 XOR against every kit cell; exit 1 if one is equal |
| verilog_model.py (module) | the Verilog view, a bench result | the model run with iverilog on the bench's pulse (specify delays applied); check(): every sample a full-swing level equal to the model's, every model output change against the netlist's crossings (count, values, order, window; delays at the model's corner); function_problems(): a result against the definition's function |
| roadmap.py [--source PATH] \| --unmet \| --check (make roadmap) | ../shared/ROADMAP.md; the tree; tests/roadmap_evidence.tsv | tests/fixtures/roadmap.tsv (the deliverables table with source, sha256, command, date); the roadmap/ rows of tests/unmet.tsv, one per ID whose evidence does not hold (RULES: check and damages per rule kind) |
| accuracy.py [--corner C]... [CELL...] (make accuracy) | build/pex, reports/CELL.md (lowest VDDL) | build/accuracy/accuracy.md: worst error per entry type and ngspice time of spice.STEP_CONTROL and the former fixed 2 ps against spice.REFERENCE (0.25 ps), references kept by deck checksum |
| cost.py step NAME [CELL] -- CMD \| --total START \| [--log F] [--against F2] [--write] (make cost) | build/cost/records.jsonl (every make recipe, gate and tool run: wall time, core-seconds from wait4, the gate's verdict, the run's cells) | the table per step and gate (fixed part, per-cell part: a tool run belongs to the cell its command or folder names; with --against another run's records, measured as the difference of the two runs), projected to the roadmap's 12 and 25 cells on 2 cores; --write: tests/cost.tsv (the gate times tests/run.py schedules by) and the ci/ rows of tests/unmet.tsv (a 2-core run's cell over 2.5 min, a projection over 60 min) |
| spice.py (module) | a deck | the one ngspice runner: private folder, kit .spiceinit, one thread; the corners, the step controls (STEP_CONTROL; HOLD and TAIL, long_transient(): Gear, abstol 1e-15, a step ceiling by count), ENERGY_WINDOW_NS, TAIL_NS |
| celldef.py [CELL... \| --file PATH] (module) | cells/CELL/CELL.json | the checked definition; the CLI prints each cell's pins and arcs |
| common.py (module) | | kit lookup (NoKit), one-line errors (FlowError), tool runs, publish() |

Supplies: every power pin names the library supply it carries, vddl (1.2 V, the row's VDD
rail) or vddh (3.3 V); spice.CORNERS gives their voltages at typ, slow and fast.
