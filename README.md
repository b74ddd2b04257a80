# coshift

Voltage level shifters for the IHP SG13G2 open kit: 1.2 V core logic (VDD, the row's supply,
also called VDDL) talking to 3.3 V sensor I/O (VDDH). Each cell is drawn by a Magic Tcl script
on a shared row template, signed off with the kit's KLayout DRC and LVS, extracted by Magic,
characterised with ngspice into Liberty, and placed and routed by OpenROAD in a test block.

## The two commands
On a fresh machine of the `chip` kind (tools and the kit in `$PDK_ROOT`):

    make          # builds the library: every cell from source, then publishes views/ (LEF, Liberty, Verilog)
    make test     # rebuilds into build/ and runs every gate; ends with "N passed, N failed"

`.ci/run` calls `make test` and prints `tests/unmet.tsv` (figures not yet met) at its end.

Single steps, for all cells or some (`CELLS="lsup_cm_x1"`): `make gds`, `make drc`, `make lvs`,
`make pex`, `make lef`, `make lib`, `make verilog`, `make block`.

## Layout of the tree
| path | what |
|---|---|
| template/coshift_template.tcl | the one rule table (kit rule names -> nm) and the row/rail/well helpers; template/README.md has the dimensioned sketch |
| cells/CELL/ | one folder per cell: xschem schematic and symbol, Magic layout script, functional Verilog |
| flow/ | scripts behind the Makefile (flow/README.md) |
| views/ | committed, generated views: coshift.lef, coshift_typ_1p20V_3p30V_25C.lib, coshift_slow_1p08V_3p00V_125C.lib, coshift.v |
| reports/ | short committed measurement reports per cell |
| block/ | the OpenROAD test block |
| tests/ | run.py (runner), gates/ (one file per topic), xcheck/ (the independent measurement path), cases/ (our inputs), fixtures/ (taken from elsewhere), unmet.tsv |
| build/ | everything built (GDS, extraction, runs); never committed |

## Cells
| cell | function | width | status |
|---|---|---|---|
| lsup_cm_x1 | 1.2 V -> 3.3 V current-mirror up-shifter, X = A | 22 sites (10.56 um) | see reports/lsup_cm_x1.md |

## How a figure is measured
One definition, written three times on purpose: flow/char.py (the Liberty), flow/bench.py (the
report) and tests/xcheck/ (the independent check, which imports neither).
- **Settled states.** Every edge starts from the DC operating point of the level it leaves (each
  edge is its own instance with its own supplies). Before this, the fall was taken after a 15 ns
  high phase while the mirror node was still settling: cell_fall was 4-12 % too fast (typ, fastest
  slew: 0.475 ns then, 0.526 ns settled). There is no history left to bound.
- **Thresholds.** Delay from the input's 50 % of its own supply to the output's 50 % of its own;
  transition 20-80 % of the output's supply; the input is a linear ramp whose 20-80 % time is the
  slew index.
- **Energy per edge, per supply.** The supply's charge over the 20 ns after the input edge starts
  (spice.ENERGY_WINDOW_NS) times its voltage, less the settled static current: that of the state
  left until the input's 50 % point, that of the state reached after it. The report keeps the
  load's charge (C V^2 from VDDH when X rises); the Liberty's internal_power drops 1/2 C V^2 of
  the load from the output's supply, which OpenSTA adds back. The window is part of the definition:
  after A rises, the mirror node of lsup_cm_x1 settles as 1/t (KIT_NOTES), about 2 fC (2 % of the
  VDDH rise energy) per decade of time.
- **Leakage** per state and per supply is the operating point (before, the Liberty took the VDDH
  current 14-15 ns after the edge: 153474 pW for state A at typ against 1.93 pW settled).
- **The bench point is an index point.** The tables are 6x6: the kit's stdcell X1 slews and loads
  plus the report's point, 0.6 ns (the documents' 1 ns edge) and 5 fF (about four sg13g2_inv_1
  inputs). The report meets the Liberty there without interpolation.
- **Verilog.** views/coshift.v carries the typ Liberty's cell_rise / cell_fall at that same point,
  so its edges can be set against the extracted netlist on the same stimulus: the sim gate runs
  the view with `iverilog -gspecify` and requires each output edge of the model within 1 % of the
  delay the bench measures.
- **Steps.** char.py 1 ps, bench.py 2 ps, tests/xcheck 2 ps (against 0.25 ps runs: delays within
  0.02 %, energies within 0.3 % at the fastest slew).

## What checks the characterisation
Tolerance (relative; absolute floor where a figure crosses zero, each floor below 1 % of the
smallest figure it guards). "1.5x/0.5x" means: every figure moved 1.5 times its tolerance either
way fails, 0.5 times passes.

| gate | compares | two code paths | tolerance | damaged copies that must fail |
|---|---|---|---|---|
| xcheck.gate_xcheck_typ, _slow (one per corner) | every entry of views/coshift_CORNER.lib: cell_rise, cell_fall, rise/fall_transition and internal_power per pg pin and edge at five index points ([0][0], [3][3], [5][5], [0][5], [5][0]); rise/fall_capacitance and capacitance; leakage_power per `when` and pg pin; cell_leakage_power; timing_sense; function; max_transition, max_capacitance, min_capacitance, default_max_transition; voltage_map, nom_temperature, thresholds | flow/char.py + libcheck reader against tests/xcheck (own decks, `wrdata` waveforms measured in Python, own Liberty reader, corner read from the library name) | delays 0.1 %, transitions 0.2 %, energies 1 % (+0.5 aJ floor), leakage 0.1 %, pin capacitance 0.1 %; limits equal to the extreme index and the cell working there | each internal_power table x2 and x0.5; cell_rise/cell_fall swapped; rise/fall_transition swapped; each table transposed; timing_sense inverted; internal_power VDD/VDDH swapped; max_capacitance and max_transition set to the smallest index, and 1.5x beyond the largest; each leakage value x2; each pin capacitance x2; function inverted; voltage_map VDD/VDDH swapped (tests/cases/liberty_damage.py, 34 copies per corner) |
| xcheck.gate_xcheck_report | every figure of reports/CELL.md, both cells, both corners, area too | flow/bench.py against tests/xcheck at (0.6 ns, 5 fF) | delays and currents 0.2 %, energies 1 % (+0.5 aJ), area 0.01 um2 | 1.5x/0.5x on every figure; the two cells' columns swapped |
| xcheck.gate_xcheck_waveform_math | crossing times and charge | tests/xcheck against the analytic RC response | 1e-4 of tau / of C V | |
| sim.gate_sim_typ, _slow | extracted netlist: levels at every pulse edge; the Verilog view's output edges (typ); delay, energy per supply per edge, static current against the committed Liberty at the bench point | flow/bench.py against flow/char.py, and against the Verilog view | levels within 10 % of a rail; delays 1 % (+1 ps, the Verilog time step); energies 2 % (+0.5 aJ); currents 3 % | in gate_sim_damaged_copies_fail: A and the inner node swapped, VDD/VDDH swapped, model inverted, 2x the delay (a matched line before A), 2x the VDDH energy (VDDH current drawn twice), specify delays +10 % and -10 % |
| sim.gate_sim_report_matches_liberty | reports/CELL.md figures of our cell against the committed Liberty at the bench point | flow/bench.py against flow/char.py | as above (static currents 3 %, the issue's figure) | 1.5x/0.5x on every figure |
| sim.gate_sim_report_fresh | reports/CELL.md and tests/unmet.tsv against a fresh bench run | same code, re-run (freshness) | 1 % (floors 0.01 ps, 0.1 aJ, 0.1 fA); floors checked below 1 % of the smallest figure | 1.5x/0.5x on every figure; a missing and a stale unmet row |
| liberty.gate_liberty_fresh_matches_committed | views/ Liberty against a fresh `make lib` | same code, re-run (freshness) | 1 % (0.5 ps) | one delay halved |
| liberty.gate_liberty_verilog_delays | specify delays against the typ Liberty at the bench point | flow/verilog.py against the Liberty reader | 1e-6 | one delay x1.1 |
| liberty.gate_liberty_sta_path | OpenSTA's A->X delay on a flop -> shifter path against the table lookup | OpenSTA against libcheck.lookup | 1e-5 ns | delay tables halved |
| liberty.gate_liberty_libcheck | pg_pin, voltage_map, related_power_pin, level-shifter attributes, table shapes | flow/libcheck.py | | one related_power_pin removed |

**Why 0.1 % still catches a swapped edge.** Where the rise and fall delays of lsup_cm_x1 are
closest among the five checked points (the middle one) they differ by 7.4 % at typ and 3.0 % at
slow; at the bench point by 0.7 %. Measured agreement is 0.015 % or better, so a swap moves
every checked point 30 times the tolerance or more and fails at all five. Transitions differ
by 13 % or more. A transposed table changes only the off-diagonal points, which is why they
are checked.

## CI time budget
`bash .ci/run` on a fresh clone with an empty HOME (measured 2026-12-16): 6 min 11 s pinned to
2 cores (`taskset -c 0,1`), 5 min 3 s on this 8-core machine. The Liberty (two corners, six 1 ps
transients each, `make -j2 lib` alone: 3 min 36 s on 2 cores) takes most of the build; the routed block (ORFS with NUM_CORES=2, its DRC and two LVS runs) about 1 min 50 s,
and the simulation gates (bench, damaged copies, cross-check) run beside it. Budget: 60 min on 2 cores. Everything runs one thread per
tool (`--density_thr=1 --mp=1` for KLayout DRC, `num_threads=1` for ngspice); `tests/run.py` runs
`nproc` gates at once, each in its own folder under build/tests/.

## Decisions worth knowing
- **DigiBnd.** A 3.3 V NWell fits in a 3.78 um row only with the kit's digital-cell values
  (rule manual section 8.1: NW.c1/d1 0.31, NW.e1/f1 0.24 inside DigiBnd, which "must be used when
  using IHP's standard digital libraries"). Every coshift cell carries DigiBnd (16/0) over its box.
  template/README.md traces every edge of the row to its rule.
- **NW.b1 by device-aware nets.** The kit deck's NW.b1 traces NWell nets through transistor
  channels, so in a level shifter the 1.2 V and 3.3 V NWells look like one net and NW.b1 never
  fires. flow/drc.py adds NW.b1.nets (nets through source/drain Activ only) to every DRC run; it is
  stricter than the kit deck, never looser.
- **LVS by pin name.** KLayout pairs nets by topology; with VDD and VDDH labels swapped it still
  reports a match. flow/lvs.py also requires every schematic pin to sit on the layout net of the
  same name.
- **VDDH in the block.** Shifters are placed (LOCKED) under a Metal3 VDDH strap from pdngen; a hook
  drops Via2 cuts onto each shifter's VDDH Metal2 track (pdngen will not via onto a cell pin).
  LVS of the merged GDS proves it; a copy with one shifter's cuts removed fails LVS.
- **Area** in reports/ is the layout bounding box for both cells, because the kit's sg13g2_LevelUp
  has neither a LEF entry nor a prBoundary; lsup_cm_x1's placement area (LEF SIZE) is 10.56 x 3.78 um.
- Every named tool and package is used as named; no substitute was needed.
