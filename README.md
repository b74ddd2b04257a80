# coshift

Voltage level shifters for the IHP SG13G2 open kit: 1.2 V core logic (VDD, the row's supply,
also called VDDL) talking to 3.3 V sensor I/O (VDDH). Each cell is drawn by a Magic Tcl script
on a shared row template, signed off with the kit's KLayout DRC and LVS, extracted by Magic,
characterised with ngspice into Liberty, and placed and routed by OpenROAD in a test block.

## The two commands
On a fresh machine of the `chip` kind (tools and the kit in `$PDK_ROOT`):

    make          # builds the library: every cell from source, then publishes views/ (LEF, Liberty, Verilog) and reports/
    make test     # rebuilds into build/ and runs every gate; ends with "N passed, N failed"

`make test` runs in the user's order: stage 1 builds the level shifters (definition kind LH or
HL, the central cells) and runs every gate on them, the routed block included; stage 2 builds the
other cells (iso, tie, fill, tap) and runs the gates on them (today there are none: it says so
and runs no gate). A failed build step or a failed stage-1 gate ends the run at once with the
summary line (`0 passed, 1 failed` for a build failure; no gate runs on older output); the error
line names its log, which stays in build/. Gates start longest first (their times from the last
measured run, tests/cost.tsv), so two cores stay busy to the end. An unknown name in `CELLS`
(or `COSHIFT_CELLS`, which chooses the cells every gate works on) stops before anything is built,
with the flow's `unknown cell` message.

`.ci/run` installs what the run uses (`apt-get update`, then the Debian packages; klayout from
PyPI for python3 and `$PYTHON_EXE`), stops with one line if a tool of the `chip` kind is missing,
calls `make test`, prints `tests/unmet.tsv` (figures not yet met) and ends with the summary line.

Single steps, for all cells or some (`CELLS="lsup_cm_x1 lsup_kp_x1"`): `make gds`, `make drc`,
`make lvs`, `make pex`, `make lef`, `make lib`, `make verilog`, `make report` (build/reports/:
CELL.md, README.md, unmet.tsv with the cells' rows, report.json; `make` publishes them to reports/
and merges the rows into tests/unmet.tsv), `make mc` (200 Monte-Carlo samples per cell and its
kit cell into build/mc/), `make block`. Once, not in CI: `make kit-fixture` (the kit cells the
definitions compare with, measured into tests/fixtures/kit_cells.json), `make roadmap` (the
deliverables table of ../shared/ROADMAP.md copied into tests/fixtures/roadmap.tsv, and one
tests/unmet.tsv row per deliverable not built), `make accuracy` (the flow's step control against
0.25 ps references). After a test run: `make cost` (what each build step and gate cost, per cell,
and the projection to 12 and 25 cells).

## Layout of the tree
| path | what |
|---|---|
| template/coshift_template.tcl | the one rule table (kit rule names -> nm) and the row/rail/well helpers; template/README.md has the dimensioned sketch |
| cells/CELL/ | one folder per cell: its definition CELL.json (pins in subcircuit order with direction, related power and ground, the supply of each power pin, function, kind LH/HL/iso/tie/fill/tap, the kit cell it is compared with, the reference document's netlist), xschem schematic and symbol, Magic layout script, functional Verilog. Adding a cell is adding a folder (and its instances in block/coshift_block.v) |
| flow/ | scripts behind the Makefile (flow/README.md) |
| views/ | committed, generated views: coshift.lef, coshift_typ_1p20V_3p30V_25C.lib, coshift_slow_1p08V_3p00V_125C.lib, coshift_fast_1p32V_3p60V_m40C.lib, coshift.v |
| reports/ | committed measurement reports, written by the build (build/reports/) and published by `make`: reports/CELL.md per cell against its kit cell at typ, slow and fast; reports/README.md ranks all cells |
| block/ | the OpenROAD test block; block/spec is the one place its constraints are written (clock, I/O delays, load, driver, limits, derates, Liberty corner <-> RC rules) |
| tests/ | run.py (runner: stages, longest gates first), gates/ (one file per topic), xcheck/ (the independent measurement path), cases/ (our inputs), fixtures/ (taken from elsewhere, each with its origin: kit_cells.json, the kit cells measured once; roadmap.tsv, the roadmap's deliverables), unmet.tsv (every figure not yet met and every roadmap deliverable not built), roadmap_evidence.tsv (what in the tree shows each deliverable built), cost.tsv (gate times of the last measured run) |
| build/ | everything built (GDS, extraction, runs); never committed |

## Cells
| cell | function | width | status |
|---|---|---|---|
| lsup_cm_x1 | 1.2 V -> 3.3 V current-mirror up-shifter (LC.FIG3), X = A | 22 sites (10.56 um) | smallest, and fastest on the rise at typ (on the fall lsup_kp_x1 is faster: reports/README.md ranks it second); draws 27 uA from VDDH with A low (20-35 uA at the five kit corners, 25 C, and in every mismatch sample); reports/lsup_cm_x1.md |
| lsup_fb_x1 | lsup_cm_x1's mirror plus the feedback PMOS MP31 (gate X) that cuts the diode branch once X has switched (LC.FIG5), X = A | 24 sites (11.52 um) | VDDH 0.92 / 0.44 pA typ (A low / high, operating point); with A high the feedback cut leaves MIR held only by the mirror of leakage (weak diode MP11 W0.3/L0.8, small MN12), which holds at the kit's tt, ss, ff and sf corners (under 10 pA, 25 C) but not at fs (25.4 uA from VDDH once settled, 9.6 uA 100 ms after A rose) nor in 3 of 40 tt mismatch samples (over 1 nA, up to 1.5 uA): no static mirror current only there (reports/lsup_fb_x1.md, Held input); slower than LevelUp at typ; works at the documents' 100 MHz pulse only down to VDDL 0.99 V at slow (the diode node recovers slowly after the feedback cut); reports/lsup_fb_x1.md |
| lsup_kp_x1 | adds the mirror-disable PMOS MP42 and the keeper MP41 (LC.FIG7), X = A | 41 sites (19.68 um) | MIR (NM) held by the keeper; narrow, long keepers (0.15/1.0) so both input NMOS win down to VDDL 0.88 V at slow; VDDH 1.53 / 0.68 pA typ, held under 16 pA in both states at all five kit corners (25 C) and in all 40 tt mismatch samples; reports/lsup_kp_x1.md |

reports/README.md ranks the three cells and the kit's sg13g2_LevelUp on area, delays, energy,
static VDDH current, the held VDDH current (worst kit corner; mismatch samples over 1 nA), lowest
working VDDL and Monte-Carlo failures.

## How a figure is measured
One definition, written twice on purpose: flow/ (char.py for the Liberty and the bench point;
bench.py's deck writer is the one both use, for the kit cells, the lowest VDDL and Monte-Carlo
too) and tests/xcheck/ (the independent check, which imports nothing of flow/ but common.py).
Each figure is simulated once by each: the build computes it (`make test`'s build steps: the
Liberty, build/char/CORNER.bench.json, build/reports/), the gates compare it twice (with the
committed file, and with tests/xcheck's own run).
- **Parasitics.** Every deck simulates build/pex/CELL.spice: flow/pex.py's Magic extraction of
  the layout, no resistors, every coupling and substrate capacitor (`ext2spice cthresh 0`); it
  refuses a netlist without capacitors. Without them every delay came out 12-26 % short and every
  comparison still passed, since all simulate the same netlist (issue 23), so the layout is
  extracted a second time by tests/xcheck (its own Magic script with the kit's nominal style
  named, its own reader of Magic's .ext, no ext2spice) and each net's total capacitance and
  each pair's coupling compared with the netlist (parasitics gates below). The two agree within
  ext2spice's writing (0.01 aF steps, a capacitor under 1 aF written as 0): 0.24 % at worst; the
  kit's high- and low-C extraction styles move the totals by 7-12 %. Magic writes the same
  capacitors of one layout in another order, under other names and with their nodes either way
  round on every run (its node hash), and the simulator's path follows element order, so
  flow/pex.py publishes them in one order (pex.canonical(): nodes in name order, sorted, named
  C0..); two builds of one layout now give byte-equal netlists, Liberty and reports (issue 28;
  before, the Liberty moved in its 6th digit and one held current 1.5 %). The devices keep
  Magic's order, which follows the layout and is the same on every run: it decides which
  mismatch draw of a Monte-Carlo seed each device gets (sorted by nodes instead, lsup_fb_x1's
  seed 23 becomes another cell, 0.4 pA held instead of 42 nA), so a layout edit that reorders
  devices renumbers the samples.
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
  the load from the output's supply, which OpenSTA adds back. The window is part of the definition
  (the Liberty's internal_power and the ranking's energy per cycle are window figures), and what
  an edge still draws after it is reported beside it (issue 24): each report's table "Energy
  after the window" gives, per supply, input edge and corner, the energy from the window's end to
  100 us after the edge starts and over its last decade (10 to 100 us), less the settled static
  current of the state reached: the bench's settled edges run on to 100 us (flow/bench.py
  deck(tail_ns=...): Gear, chgtol 1e-20, abstol 1e-15 A, 1000 steps; within 0.2 % of a 2 ns-step
  run at reltol 1e-6 where that run found the operating point; the static part subtracted
  inside ngspice, since a .meas integral prints 6 digits, 33 fJ of the 8.9 nJ that 27 uA draw at
  3.3 V over 100 us). An edge followed by 100 us
  of rest draws the window figure plus the first; a last decade above zero is what a 1/t tail
  still adds per decade at 100 us. Measured, typ / slow / fast (every VDDL tail is under 0.03 fJ):
  lsup_cm_x1, VDDH, A rising: 14.57 / 12.63 / 15.13 fJ after the window (9.8 / 10.3 / 7.9 % of
  the window figure), 3.87 / 1.43 / 3.94 fJ of it in the last decade (the mirror node's 1/t
  settling, KIT_NOTES); A falling under 0.0001 fJ. lsup_fb_x1, VDDH, A falling: 39.61 / 27.92 /
  68.90 fJ (27 / 23 / 37 %), 9.07 / 3.71 / 16.87 fJ in the last decade (the diode node DIO
  creeping up after the feedback cut, see Held input; at 100 us the cell still draws 11.4 pA
  above its static current, typ); A rising 0.28 / -0.30 / 0.27 fJ. lsup_kp_x1, VDDH,
  A rising: 1.435 / 1.007 / 1.205 fJ (0.5 / 0.4 / 0.3 %); A falling under 0.001 fJ. Cost: 9
  transients, 16 core-s for the three cells (8.6 s on 2 cores); tests/gates/tail.py 16 core-s.
- **Leakage** per state and per supply is the operating point (before, the Liberty took the VDDH
  current 14-15 ns after the edge: 153474 pW for state A at typ against 1.93 pW settled). The
  operating point is solved at ngspice reltol 1e-5 (char.py's leakage deck, tests/xcheck's op):
  at the default 1e-3 a node held by fA currents (lsup_fb_x1's diode node with A high) left the
  VDDH current 0.2 % short of converged in one path and 0.05 % over in the other (0.4371 and
  0.4380 pA against 0.4378 pA at 3e-6); at 1e-6 ngspice returned a non-solution (uA).
- **Held input** (reports/, every cell; issue 22). The Liberty's leakage is the operating point
  at typ, slow and fast only. The report also holds the input: one instance takes the bench's
  edge from the settled state it leaves and stays at the new level, and the VDDH current 100 ms
  and 10 s after the edge starts is read at each of the kit's MOS sections (mos_tt, ss, ff, sf,
  fs; 25 C, 1.2 V / 3.3 V) and, after 10 s, in 40 cells drawn from mos_tt_mismatch (seeds
  1..40). flow/bench.py hold_deck: Gear (trapezoidal steps rang by +-0.9 nA on pA currents),
  abstol 1e-15 A, a step ceiling of 1/1000 of the run; the 100 ms value of lsup_fb_x1 at fs
  (mid-sag) is 9.635 uA against 9.63 uA with a 10 us ceiling, the ../shared/cases deck's
  1 ms ceiling gives 9.769 uA. Over 1 nA a held state has a static current path: a row of
  tests/unmet.tsv (goal: none, no mismatch sample either); held states without one draw under
  16 pA at every kit corner (25 C), a conducting mirror 20-35 uA. Which figure the
  10 s one is: at fs with A high the operating point at reltol 1e-3 or 1e-4 is 25.39 uA (MIR
  1.22 V, DIO 3.264 V), the transient after 1 s, 10 s and 100 s 25.38 uA: one DC solution, which
  the diode node DIO, charged by fA currents, reaches about 1 s after A rose (the issue's 100 ms
  point lies on the way); the 27.2 uA of reltol 1e-5 has DIO at 3.10 V, a non-solution. Where
  such a node is moved by too little current, the transient can also stall short of its DC state:
  lsup_fb_x1's seeds 13, 16 and 18 with A low hold 140-200 pA after 10 s in the flow's deck
  (13 and 16 in tests/xcheck's too, 18 there 0.92 pA) and 0.9-1.1 pA at their operating points,
  so under 1 nA a mismatch value is a leakage level only, and the cross-check compares those
  samples' verdicts; over 1 nA (a conducting state) it compares the currents. Cost: 300
  transients, 118-124 core-s for the three cells (the 40 seeds of a state in one ngspice run: `setseed N` then the circuit sourced again,
  the draws of `.option seed=N`, equal on all 240 samples compared; 165 core-s with a deck each).
  A held state's level depends on the solver's path more than its settling suggests (issue 28):
  lsup_fb_x1's seed 23 with A high settles about 1 s after the edge (41.05-41.07 nA from 1 s to
  10 s with a 1 ms step ceiling; 40.98-41.76 nA from 10 s to 10 000 s with a 0.1 s ceiling: a
  held state, not a drift to the other solution), yet the 10 s figure is 42.06 / 41.31 / 41.07 /
  41.06 / 40.58 nA with 1000 / 3000 / 10 000 / 30 000 / 100 000 steps (reltol 1e-4), 41.69 nA at
  reltol 1e-5, and
  the operating point is 42.53 nA at reltol 1e-4 (at 1e-5 and tighter it lands on another
  solution, 10-11 uA); the capacitors' order alone moved it 1.5 % (c-cap-order: 42.06 / 41.44
  nA, 42.05 nA from the one published order), seeds 24 and 31 0.03 %. So a held current is this
  deck's figure, reproducible to its last digit (the 1 % freshness gate holds it), and as a
  physical figure good to about 3 %, the tolerance against tests/xcheck's own deck.
  A sizing mend is in sight but not made: on the extracted netlist with MN12's L 1.0 um instead
  of 0.45 (W 0.4), fs with A high draws 0.22 pA after 10 s and the seeds 13, 16, 23, 24, 31
  under 0.4 pA; MN12 sits on chain 1's contact pitch, so it needs a new placement, DRC, LVS and
  a new characterisation (its cost in fall delay and lowest VDDL is not measured).
- **Limits.** max_transition of an input is the largest slew index (every point of the table must
  reach its rail, or char.py stops naming the point and its log); max_capacitance of an output is
  the largest load, inside the table, at which its worst transition over all slews stays within
  the largest slew index (the next stage stays inside its own table), interpolated linearly
  between load indices. lsup_fb_x1 at slow: 0.0692 pF (its rise transition reaches 2.51 ns
  there); every other cell and corner: the last index, 0.108 pF. tests/xcheck re-simulates the
  claimed point (largest slew, max_capacitance): full swing, and its own limit from the
  transition there (claim x 2.5074 ns / transition) within 0.5 % of the claim (measured: the
  transition is 2.50736 ns, 0.002 % off).
- **Bench figures of our cells in reports/** are the fresh Liberty's at its index point
  (0.6 ns, 5 fF): delays = cell_rise/cell_fall by timing sense; energy per input edge and
  supply = internal_power of that pg pin plus, on the output's supply, the load's 1/2 C V^2;
  full cycle = both edges; static current = leakage_power of the state and pg pin / voltage
  (report.liberty_figures). No bench deck runs for them.
- **Kit columns** come from tests/fixtures/kit_cells.json (flow/kitcells.py, `make kit-fixture`:
  flow/bench.py on the kit's netlist at every corner, the full lowest-VDDL bisection, 50
  Monte-Carlo samples, the GDS bounding box; its origin: the kit's CHANGELOG heading, the
  sha256 of the kit's versions.txt, netlist and GDS, ngspice, the deck settings, the command and
  the date). flow/report.py refuses a fixture whose kit netlist or GDS sha256 differs from the
  kit in place. report_kit re-simulates a fixed sample of it on the flow's bench (the typ bench
  point, Monte-Carlo seed 1, the lowest VDDL and 10 mV below: a changed kit or bench fails).
  xcheck_report_kit compares every figure the reports print for a kit cell, or decide a
  tests/unmet.tsv row by, with one simulation on tests/xcheck's decks, and names each one off by
  its key path, stored against simulated (`cells.sg13g2_LevelUp.bench.slow_1p08V_3p00V_125C.delay_rise:
  stored 7.98431e-10, simulated 1.59684e-09`): the bench point at every corner (12 figures each),
  area, width and height; the lowest working VDDL (it works, 10 mV below fails: what the value,
  its unmet row and its rank depend on) and the verdicts of the two points printed beside it;
  every Monte-Carlo seed's number, verdict and delays, the sample count and VDDL. The same
  simulation is compared with ../shared/cases/c-kit-fixture-edited (each file must fail naming
  exactly the numbers it edits) and with the reports' kit columns of lowest VDDL and
  Monte-Carlo. Every seed is printed (the seed table) and the failure count decides an unmet
  row, so every seed is simulated, but only as far as its verdict needs: a seed fails on its
  first problem, and the first 15 ns (both delay windows, three samples) decide every seed of
  sg13g2_LevelUp, which fails all 50 at 0.9 V (its lowest VDDL is 0.98 V); only a seed without a
  problem there runs the full 50 ns. The seeds of a batch share one ngspice run (`setseed N`,
  then the circuit sourced again: the draws of `.option seed=N`, equal on the seeds compared).
  50 seeds cost 11 core-s, against 21.5 with a deck each and 45 with full decks; the gate 11 s
  on 2 cores, 19 core-s (before, with the sample: 9 s, 5.5 core-s).
- **Lowest working VDDL** (reports/). Slow corner, VDDH at its slow value: the full bench (both
  settled edges and the documents' pulse) with VDDL on a 10 mV grid. The cell works when every
  figure is measured and every pulse sample (4 ns after each edge of the 5 ns-high, 10 ns-period
  pulse) lies within 10 % of the rail its function gives: a working point is one that runs at
  the documents' 100 MHz pulse, not only one whose settled edges switch. The reported value works
  and 10 mV below fails; both points are simulated and listed ("deciding VDDL points"). Search:
  the committed report's value and 10 mV below are simulated first; when the value works and
  10 mV below fails, that is the result; otherwise a bisection by count between 0.30 V (must
  fail) and the corner's VDDL (must work), 7 steps.
- **Monte-Carlo** (reports/). Slow corner, VDDL 0.9 V, the kit's `mos_ss_mismatch` sections
  with `.option seed=N` in the deck for seeds 1..N (N = 50 in reports/, each seed listed; 200
  with `make mc` into build/mc/). Each sample is one instance of the cell on the pulse (the
  flow's step control, spice.STEP_CONTROL; delays within 0.01 % of a 0.25 ps run, make
  accuracy); it fails when a pulse sample is off its rail by more than 10 % or a delay is not
  found. The same seed on the same extracted netlist draws the same devices in tests/xcheck's
  own runs (delays agree within 0.02 %), which re-run the 3 lowest passing and the 3 lowest
  failing seeds of our cell's column and every seed of the kit cell's (Kit columns above).
- **Estimates (context only).** From build/pex capacitors plus the 5 fF load. A node that swings
  between the input-low and input-high operating points (more than 10 % of the lower supply)
  charges once per cycle from the supply nearest its high level: E = sum C (dV - dV_other) V_s
  (alpha C V^2 f per cycle). Short-circuit per complementary pair: the mean current of
  ../shared/docs/003 (F7) integrated over a linear edge gives E_sc = beta/12 (V - 2 VT)^3 t_rf
  per cycle (the extracted text prints beta/2; integrating its own mean-current line gives
  beta/12), with beta and VT fitted at |Vgs| = 3V/8 and V/2 and t_rf = 1 ns. Ratioed (mirror)
  stages and device capacitances are not in the estimate.
- **Document figure.** tr, tf and pwr are read after the definition's `document` label in
  ../shared/docs/000_*.txt (0.35 um, 1.8 V -> 3.3 V); pwr times the 10 ns pulse period is shown
  as energy per cycle. Context only.
- **The bench point is an index point.** The tables are 6x6: the kit's stdcell X1 slews and loads
  plus the report's point, 0.6 ns (the documents' 1 ns edge) and 5 fF (about four sg13g2_inv_1
  inputs). The report meets the Liberty there without interpolation. Beside its slew decks,
  char.py runs one deck with the documents' pulse on one instance and writes, after the Liberty,
  build/char/CORNER.bench.json: the settled edges at the bench point, the pulse's samples and
  every 50 % crossing of its output (the bench's result, computed once).
- **Verilog.** views/coshift.v carries the typ Liberty's cell_rise / cell_fall at that same point,
  so its edges can be set against the extracted netlist on the same stimulus: the sim gates run
  the view with `iverilog -gspecify` on the pulse and compare every output change of the model
  with the netlist's crossings in the bench JSON (count, values, order, each between the same two
  input edges); at typ each change's delay must be within 1 % (+1 ps) of the settled edge's (the
  specify delay is the settled figure; on the pulse the netlist's delay depends on how long the
  input sat at its level, by up to 14 %: lsup_fb_x1's rise at slow is 1334 ps on the pulse
  against 1551 ps settled), and the first input rise, the one pulse edge that starts settled, also
  against its crossing.
- **Steps.** char.py and bench.py (bench, pulse, lowest-VDDL and Monte-Carlo decks) run ngspice's
  own step control with tolerances for fF nodes and fA currents (`.option reltol=1e-4 trtol=0.1
  chgtol=1e-20`, `.tran 0.01n STOP 0 0.1n`: spice.STEP_CONTROL); `make accuracy` measures it
  against fixed 0.25 ps references (tables below). ngspice's default chgtol (1e-14 C) exceeds an
  edge's charge here, and its default trtol and reltol left transitions 20-50 % off; reltol 2e-5
  and tighter let a 12-instance operating point of lsup_fb_x1 fall to gmin stepping and land on
  its second DC solution (uA from VDDH), so char.py checks every transient's operating point
  against its leakage deck (1 %; liberty.gate_liberty_operating_point_rule). tests/xcheck has
  its own settings (sim.STEPS: 50 ps ceiling, reltol 1e-4, chgtol 1e-20, trtol 0.3; one op deck
  per cell, one transient per slew, every instance checked to start at that op; crossings on a
  cubic through the neighbouring points), measured by `python3 tests/xcheck/accuracy.py`. A stop
  time that is a whole number of steps ends in "Timestep too small" (ngspice 45), so every run
  stops 0.1013 ns after its last measure.

  The flow (make accuracy, 55 decks: 3 slews x 3 corners x 3 cells, the pulse, leakage, the
  lowest VDDL and 10 mV below, Monte-Carlo, the kit cell), worst error against the reference:

| entry type | step control (now) | fixed 2 ps (before) |
|---|---|---|
| cell_rise / cell_fall | 0.0050 % / 0.029 ps | 0.0192 % / 0.20 ps |
| rise / fall_transition | 0.058 % / 0.17 ps | 0.127 % / 0.05 ps |
| internal_power VDD (VDDL) | 0.097 % / 0.66 aJ | 0.45 % / 10.3 aJ |
| internal_power VDDH | 0.0175 % / 7.2 aJ | 1.40 % / 36 aJ |
| pin capacitance | 0.0021 % / 0.28 aF | 0.098 % / 12 aF |
| static currents (transient operating point, energies subtract them) | 0.20 % / 0.0009 pA | 0.15 % / 0.005 pA |
| leakage (char.py .op deck, reltol 1e-5, unchanged) | 0.054 % / 0.0003 pA | (same deck) |
| bench delays: pulse / lowest-VDDL / Monte-Carlo / kit cell | 0.0032 / 0.0014 / 0.0092 / 0.0005 % | 0.010 / 0.016 / 0.042 / 0.0004 % |
| bench energies (lowest-VDDL runs, kit) | 0.014 % / 0.35 aJ | 0.065 % / 1.7 aJ |
| pulse crossings (every one) | 0.36 ps | 1.87 ps |
| pulse samples | 3.7 mV (kp_x1 at 0.87 V, a failing point) | 19.1 mV |
| verdicts at the lowest VDDL and 10 mV below, MC verdict | all equal | all equal |

ngspice time (its own elapsed seconds, summed; cores 2,3 shared with a loaded machine):

| decks | step control | fixed 2 ps (before) | 0.25 ps reference |
|---|---|---|---|
| 27 Liberty slew decks | 144 s (5.3 s each) | 487 s (18 s each) | 3898 s (144 s each) |
| 9 pulse decks (50 ns, 1 instance) | 18.8 s | 33.3 s | 262 s |
| 6 lowest-VDDL benches (2 decks each) | 14.5 s | 40.6 s | 323 s |
| 3 Monte-Carlo samples | 5.5 s | 11.5 s (old MC step was 10 ps) | 92 s |
| 1 kit-cell bench | 1.5 s | 3.8 s | 28 s |
| all 55 | 185 s | 576 s | 4604 s |

  tests/xcheck (all three cells at typ and slow: fastest and slowest slew at the smallest and
  largest load, and the bench point), worst error against its 0.25 ps reference:

| setting (decks) | delay | transition | energy rel | energy abs VDD / VDDH | input charge | ngspice CPU |
|---|---|---|---|---|---|---|
| before: 2 ps fixed, reltol 1e-3, chgtol 1e-14, trtol 7 (one deck a point) | 0.0131 % | 0.0172 % | 0.021 % | 3.2 / 21.5 aJ | 0.048 % | 96.1 s |
| **sim.STEPS: tmax 50 ps, reltol 1e-4, chgtol 1e-20, trtol 0.3 (one deck per slew)** | **0.0030 %** | **0.0404 %** | **0.0097 %** | **2.1 / 9.3 aJ** | **0.0019 %** | **19.9 s** |
| tmax 20 ps, reltol 1e-4, chgtol 1e-20, trtol 0.3 | 0.0030 % | 0.0406 % | 0.0098 % | 1.9 / 7.6 aJ | 0.0019 % | 24.4 s |
| tmax 10 ps, reltol 1e-4, chgtol 1e-20, trtol 0.3 | 0.0029 % | 0.0398 % | 0.0099 % | 1.5 / 5.8 aJ | 0.0019 % | 32.1 s |
| tmax 20 ps, reltol 1e-4, chgtol 1e-20, trtol 1 (H1's char setting) | 0.0054 % | 0.0932 % | 0.0105 % | 2.0 / 13.1 aJ | 0.0021 % | 20.4 s |
| reference 0.25 ps | - | - | - | - | - | 627 s |

## Gates: each limit and the cases just past it
Every gate is a `gate_*` function in tests/gates/ (tests/run.py runs them, each in its own
folder under build/tests/). For each: what it checks, its limit, the cases just past the limit
that must fail (each side, each kind of thing checked) and what must pass. "1.5x/0.5x" means:
every figure moved 1.5 times its tolerance either way fails, 0.5 times passes. Tolerances are
relative, with an absolute floor where a figure crosses zero (each floor below 1 % of the
smallest figure it guards).

**Layout (DRC, LVS, LEF, XOR)**

| gate | checks | limit | just past: must fail | must pass |
|---|---|---|---|---|
| drc.gate_drc_contexts | every cell of cells/ in one kit-deck run (flow/drc.py check_batch: each placement with its own copy of every cell, 40 um = 2 x LU.a/LU.b apart, each marker counted in the placement that holds it): kit run_drc.py (all decks) + NW.b1.nets + NW.b1.merged on the cell alone, between kit cells, flipped, mirrored, stacked between flipped kit rows, 2x3 array, and two rows flipped onto one VSS rail with their VDDH tracks joined by drawn Metal2 (3.3 V NWells 0.78 um apart on one net: NW.b 0.62 applies); the probes below in the same run | 0 violations per cell and context | four rules, one copy per side carrying all four edits (tests/cases/lsup_cm_x1_drc_limit_*.tcl), alone, in the row and in the array: M1.b 0.18, M1.a 0.16, Cnt.d 0.07, NW.b1 1.80 (NW.b1.nets) each 5 nm under: each rule reported in each of the three, no other rule (kit deck alone misses the NWell one); the shared_vss rows with the VDDH tracks not joined (two nets 0.78 um apart, NW.b1 1.80): NW.b1.nets only (kit deck 0); lsup_cm_x1 without its substrate tie (tests/cases/lsup_cm_x1_drc_no_substrate_tie.tcl) placed among the clean cells: LU.b only (their ties 40 um away must not hide it; at 10 um they do) | each clean cell in every context; the four edits exactly at their rules in the three contexts: 0 violations |
| drc.gate_drc_nwell_touch_caught | the user's planted fault, two NWells drawn touching, and NW.b1.merged (flow/drc.py, in every DRC run): a merged NWell may carry ties of one net only and hold PMOS of one kind (1.2 V or 3.3 V) only; three copies of lsup_cm_x1 (tests/cases/lsup_cm_x1_drc_nwell_touch*.tcl) in one kit-deck batch | one tie net and one PMOS kind per merged NWell; each copy reported with NW.b1.merged and no other rule, its wells counted (mixed-tie, mixed-PMOS) | the 3.3 V and 1.2 V NWells drawn touching: (1, 1), which the kit deck and NW.b1.nets cannot see (one shape); touching with the ties of both nets only: (1, 0); with both PMOS kinds only: (0, 1); any other rule on a copy, or another count | the clean cell: 0 violations (drc.gate_drc_contexts) |
| drc.gate_drc_damaged_copies_clean | every layout copy the LVS and fault gates compare or simulate (built by their one builder, tests/gates/lvs.py build_copy, from lvs.damaged_layouts and fault.damaged_layouts, with their parameters; and the clean lsup_cm_x1 and lsup_fb_x1), alone, in one kit-deck run + NW.b1.nets + NW.b1.merged, so that only its meant damage differs from the clean cell | 0 violations on each copy; a dirty copy named with its rule counts | in the same run, lsup_cm_x1 with its M1.b edit 5 nm under the rule: must be reported with M1.b and no other rule | each of the 11 copies (8 LVS, the planted fault, the two clean cells): 0 violations |
| lvs.gate_lvs_match_port_swaps_caught | every cell's layout against its xschem CDL, kit run_lvs.py deep; and the CDL's .subckt line against the definition's pin order (flow/lvs.py reads it from the netlist file: the deck pairs pins by their nets and drops a port no device uses) | every circuit, net, pin pair matched, device pairs exact (the kit deck compares W/L with KLayout's default 1e-6), every pin on the same-name layout net, no error entry in the lvsdb, the log says match, the .subckt ports exactly the definition's pins in its order | each cell's CDL with its first two signal ports exchanged in the .subckt line (A, X) and with its first two supply ports exchanged (VDD, VDDH), every device line unchanged: each must fail with `ports P and Q swapped` naming both (the kit deck itself says match) | clean cell, same layout |
| lvs.gate_lvs_port_order_case | ../shared/cases/c-lvs-port-swap: every .cdl there against a clean layout of the cell its .subckt line names; that cell's own CDL with a port missing and with one extra | the .subckt ports the definition's, in order | each case netlist (`X A VDD VDDH VSS`, `A X VDDH VDD VSS`): `ports A and X swapped`, `ports VDD and VDDH swapped`; the first port left out of the line: `missing A`; a port EXTRA added: `extra EXTRA` | (the clean CDL, in the gate above) |
| lvs.gate_lvs_views_port_order | every file that lists a run cell's ports, each read by a reader of the gate's own (not the flow's writer; the Liberty by tests/xcheck's): build/sch/CELL.spice and CELL.cdl and build/pex/CELL.spice (.subckt line), views/coshift.lef (the MACRO's PINs), views/coshift.v and cells/CELL/CELL.v (module header), views/coshift_CORNER.lib of every corner (the cell's pg_pins, and its pins) | exactly the definition's pins in its order (Verilog: the signal pins; Liberty: pg_pins the supply pins, pins the signal pins, each in the definition's order); netlist names compared case-blind | for every view and cell (tests/cases/port_damage.py on the reader's spans): the first two signal ports exchanged (A, X), the first two supply ports exchanged (VDD, VDDH) where the view lists supplies, the first port removed (each Liberty kind: VDD, A), an extra port EXTRA after the last, the port list garbled (`A,X` in the .subckt line, `(A X)` in the header, the first PIN's END line, the first pin group's `}`), the file removed: each a line naming the view, the file and the cell with `ports A and X swapped`, `ports VDD and VDDH swapped`, `missing A`, `extra EXTRA`, `port list unparsable`, `no such file`; every damage a view can carry made for one run cell at least | every built and committed view of every run cell |
| lvs.gate_lvs_verilog_model_port_order | flow/verilog.py's model check (module_text) on every run cell's cells/CELL/CELL.v and on the damaged copies of it that the gate above makes | the header `module CELL (A, X);`: the definition's signal pins in its order | the model with A and X exchanged in its header, A removed, EXTRA added, the comma between A and X removed, the file removed: each refused with one line naming the copy and `ports A and X swapped`, `missing A`, `extra EXTRA`, `unparsable Verilog model`, `missing Verilog model` | every run cell's model |
| lvs.gate_lvs_device_just_past_caught | device size and class | W and L exact, class exact | MN2 W +1 % (1.01 um) and -1 % (0.99 um), MN2 L + 5 nm (0.455 um; its source column moves with the gate, so the copy stays DRC clean), MN1 drawn as sg13_lv_nmos (ThickGateOx gone); each reason names the device with both sides' values | clean cell, same run |
| lvs.gate_lvs_connectivity_caught | devices, nets and pins of lsup_cm_x1's layout against its CDL | every device and net paired | an extra device (MN1 out of the CDL), a missing device (MN1 erased), A shorted to AN (Metal1 bridge), an open (the only contact to the MP1/MP2 gates removed, its poly and Metal1 kept: only the Cont cut differs), supplies swapped | clean cell |
| lvs.gate_lvs_verdict_reads_log_and_lvsdb | each reader of the verdict alone (flow/lvs.py) | a clean lvsdb and log | one compare error ("Port mismatch" kind) injected into a matching lvsdb; one extraction error injected; the log's match line replaced by "Netlists don't match"; the log's verdict removed; each gives one reason naming its file | the clean pair |
| fault.gate_fault_fb_gate_mirror_lvs | the user's planted fault: lsup_fb_x1 with the feedback PMOS MP31's gate moved from X to the mirror node MIR (tests/cases/lsup_fb_x1_lvs_fb_gate_mirror.tcl: one Via1 moved from the X track to a Metal2 wire on the free track 4; kit DRC 0); and that the copy differs from the clean cell only by this re-wiring: per-layer XOR of the flat layouts only on Metal1, Via1, Metal2, inside the box of the moved Via1 cuts grown by V1.c1 (0.05 um), every label in place | LVS match; XOR inside the edit region | the faulted copy: mismatch naming MP31 and the nets MIR and X, with the log's verdict; the XOR check on the copy plus one 5 nm Metal1 square just outside the region, one 5 nm GatPoly square inside it, one label moved 5 nm: each reported | the clean cell, same run; the copy itself and the copy plus the Metal1 square just inside the region: not reported |
| fault.gate_fault_fb_gate_mirror_static_current | the faulted copy's VDDH current held 1 us after A rises (both extracted afresh, typ and slow) against the clean cell's | faulted > clean x 1.03 | the clean extracted netlist plus one DC current source inside the cell drawing 1.5 x 0.03 x the clean held current from VDDH to VSS, through the same deck and measure: judged a rise, at typ and at slow | the same with 0.5 x 0.03: no rise. Measured: typ clean 35.69 pA, fault 997.4 nA, probes 37.294 / 36.223 pA; slow clean 32.05 pA, fault 110.6 nA, probes 33.496 / 32.534 pA |
| lef.gate_lef_equals_committed | views/coshift.lef against a fresh flow/lef.py | byte-equal | every copy of the damaged-LEF gate differs | fresh LEF |
| lef.gate_lef_matches_gds, lef.gate_lef_damaged_copies_caught | the LEF against the layout (KLayout net extraction, not the label lookup that drew the pins): SIZE is the prBoundary; pins are the cell's ports with their DIRECTION and USE; every pin RECT on its net; signal pins cover all metal of their net; pins and OBS together cover all Metal1/Metal2 | exact geometry (5 nm grid), exact words | a signal pin RECT moved 5 nm, grown 5 nm, shrunk 5 nm, removed; a supply RECT removed, shrunk 5 nm; OBS removed; an OBS RECT moved 5 nm; a pin missing; an extra pin; DIRECTION wrong; USE SIGNAL on VDDH; USE POWER on VSS; SIZE 5 nm wider and narrower | fresh LEF |
| xor.gate_xor_no_kit_copy, xor.gate_xor_catches_planted_kit_cell | Activ/GatPoly/Metal1 XOR against every kit stdcell and level shifter, 4 orientations, 2 alignments | a copy when the XOR area is under 10 % of the two cells' summed area (lsup_cm_x1: 0.43 at its closest) | sg13g2_inv_1 copied as is, mirrored and moved, one shape nudged 5 nm (0.0016), with an added Metal1 box putting the XOR one grid row under the limit (0.09985) | the box one grid row taller (0.10023): not a copy; our cells |

**Extraction (parasitic capacitance)** — the netlists every deck simulates (flow/pex.py) against one second extraction of the layouts per run (tests/xcheck/parasitics.py, parasitics.tcl)

| gate | checks | limit | just past: must fail | must pass |
|---|---|---|---|---|
| parasitics.gate_parasitics_match_layout | build/pex/CELL.spice of every run cell (Magic, flow/pex.tcl, ext2spice) against tests/xcheck's extraction of build/gds/CELL.gds (one Magic run for all cells: its own script, style ngspice() and capacitance/coupling named; its own .ext reader, no ext2spice; its own SPICE reader): each net's total capacitance to every other net and the substrate, each pair of nets' coupling, no net the layout lacks; the case ../shared/cases/c-pex-no-parasitics (its cell from its subcircuit) and the damaged copies (tests/cases/pex_damage.py) against the same extraction | net totals 1 %; pairs 1 % + 1 aF. Measured: ext2spice writes 0.01 aF steps and a capacitor under 1 aF as 0, worst net 0.24 % (lsup_cm_x1's X: 0.89 aF of 373 aF; lsup_fb_x1 0.13 %, lsup_kp_x1 0.055 %), worst pair 0.89 aF | the case (lsup_cm_x1 without its 27 capacitors): its first line "no parasitic capacitor at all" naming the file, then every net and pair with both values; per run cell: every capacitor removed; each net's capacitors removed (each net named with 0 fF); every capacitor x2, x0.5, x1.015 and x0.985 (1.5x the net tolerance: every net named); only the first capacitor kept (what flow/pex.py's own check lets through); the largest capacitor with either end moved to another net (both nets and both pairs named); an extra net on a 0.5 aF capacitor (named as not in the layout); the smallest pair (one the layout lacks, where there is one) +1.5x its tolerance, the largest pair -1.5x | the built netlists; every capacitor x1.005 and x0.995; the smallest pair +0.5x, the largest -0.5x (0.5 s, 0.4 core-s) |
| parasitics.gate_parasitics_pex_refuses_none | flow/pex.py refuses to publish a netlist without capacitors, in a copy of flow/, the definitions and the built layouts | at least one capacitor | flow/pex.tcl's `ext2spice cthresh 0` made `cthresh infinite` (the cause ../shared/cases/c-pex-no-parasitics names; a bug planted by tests/cases/planted_bug.py plant(), the copy's first line saying so), the built netlists planted as earlier outputs: exit 2, one line naming the missing capacitors and an existing log, the refused cell's netlist gone | every run cell's build/pex netlist, published by the build, has capacitors (0.6 s, 0.5 core-s) |
| parasitics.gate_parasitics_bad_input | tests/xcheck/parasitics.py's readers and extraction on bad input | one line naming the file (and the Magic log) | a missing netlist; a capacitor line without its value; a netlist without .subckt; a missing layout; another cell's layout (Magic writes no .ext: named with its log); a hierarchical .ext (`use` line) | the built netlists and layouts (read in parasitics.gate_parasitics_match_layout) (0.4 s, 0.3 core-s) |
| parasitics.gate_parasitics_canonical_order | every run cell's build/pex netlist is in the one order flow/pex.py promises, read by this gate's own check (capacitors named C0.. in file order, each one's nodes in name order, lines sorted); pex.canonical() gives the published netlist back from any reordering of it and nothing else; ../shared/cases/c-cap-order (two `make` runs' netlists of lsup_fb_x1) comes back as one netlist, and the report's held computation (mos_tt_mismatch seed 23, A high, 10 s) on it twice gives one figure | byte-equal netlists; the held figure equal to the last digit ngspice prints | 3 reorderings per cell (capacitors shuffled, renamed, about half with their nodes turned) read as canonical; a capacitor value one unit off in its last digit, a capacitor removed, a second one like one, two devices swapped (their order decides the mismatch draws) coming back as the published netlist; a resistor, a missing .ends, an element after .ends accepted, or refused in more than one line | the built netlists; each reordering back to them; the case's two netlists as one (raw, they give 42.06 and 41.44 nA; the one order 42.05 nA) |

**Characterisation (Liberty, report, Verilog)** — one definition, three code paths: flow/char.py
(Liberty), flow/bench.py (report) and tests/xcheck (own decks, `wrdata` waveforms measured in
Python, own Liberty reader, corner read from the library name; imports neither).

| gate | checks | limit | just past: must fail | must pass |
|---|---|---|---|---|
| xcheck.gate_xcheck_typ, _slow, _fast | one gate per corner: every entry of views/coshift_CORNER.lib, every cell, at nine index points per table that cover every row and every column: the diagonal [i][i], [0][5], [5][0] and the report's bench point [3][1] (0.6 ns, 5 fF); one op deck per cell and one transient per slew (sim.STEPS); each pin's supply and voltage from cells/CELL/CELL.json and the corner's name, none from the Liberty: cell_rise/fall, rise/fall_transition, internal_power per pg pin and edge, pin capacitances (mean of the nine points), leakage per `when` and pg pin, cell_leakage_power, timing_sense, function (operating points and the definition), limits, voltage_map, thresholds; area against the LEF's SIZE (own reader); pins and pg_pins, direction, related_power_pin and related_ground_pin of every pin, pg_type, the voltage of each pg_pin's voltage_name, std_cell_main_rail on the vddl pin, power_down_function (off when any power pin is off or ground is on; compared as a truth table), is_level_shifter (the input's supply is not the output's), level_shifter_type (LH when the input's voltage is below the output's), input/output_voltage_range (the supply's min/max over the corners), input_signal_level, level_shifter_data_pin, is_isolation_cell (kind iso); our cell's column of reports/CELL.md at this corner against the same bench-point measurement | delays 0.1 %, transitions 0.2 %, energies 1 % (+0.5 aJ on sign-changing tables), leakage 0.1 %, pin capacitance 0.1 %; area 1e-5 relative; attributes exact (voltages 1e-9 V); limits: max_transition the largest slew index; max_capacitance the largest load index when the output transition there is within the largest slew index, else the claimed load re-simulated at the largest slew: full swing, and the claim within 0.5 % of this path's own limit; report: delays and currents 0.2 %, energies 1 % (+0.5 aJ), area 0.01 um2 | every table and value 1.5x its tolerance up and down; every delay table +6 % and -6 %; each power table x2 and x0.5, rise/fall swapped, transitions swapped, each table transposed, timing_sense inverted, internal_power VDD/VDDH swapped, limits at the smallest index and 1.5x the largest, a max_capacitance inside the table x(1 +- 0.75 %), each value x2, function inverted, voltage_map swapped; slew rows k and k+1 exchanged in every table (k = 0..4; k = 1 is the planted error of issue 14) and in each table alone (rows 1 and 2, or the first neighbouring pair that moves a checked entry by more than twice its tolerance: 18-24 of 24 tables a corner; in the others no pair does, the table is right within its tolerance either way), load columns likewise (18 of 24: VDD internal_power does not depend on the load); area from the all-layer bounding box (+19 % for lsup_kp_x1) and x(1 +- 1.5e-5); a MACRO missing from the LEF; every LH cell written as HL (level_shifter_type, voltage ranges and input_signal_level together, and each alone); power_down_function without !VDD, without !VDDH, without VSS; related_power_pin of every input and of every output set to the other power pin; related_ground_pin of every input and every output set to a power pin; each pg_pin's pg_type flipped and its voltage_name set to another supply; std_cell_main_rail moved to VDDH; is_level_shifter false and removed; level_shifter_data_pin removed; is_isolation_cell added (tests/cases/liberty_damage.py, 270-274 copies a corner); report: each figure of our column +-1.5x its tolerance, our column swapped with the kit cell's | every table and value 0.5x its tolerance up and down, a max_capacitance inside the table x(1 +- 0.25 %), the area x(1 +- 0.5e-5) (102-104 copies): no problem may name them; report figures +-0.5x; the committed files |
| report_kit.gate_report_kit_fixture | the kit fixture (tests/fixtures/kit_cells.json) on the flow's own bench (flow/kitcells.py sample): the kit files' sha256, and its fixed sample re-simulated: the typ bench point, Monte-Carlo seed 1, the lowest VDDL and 10 mV below | figures within 0.1 % (kitcells.SAMPLE_REL; floors report.FRESH), the same Monte-Carlo verdict, works at the lowest VDDL and fails 10 mV below, sha256 equal | every typ bench figure x(1 +- 1.5 x 0.1 %); the seed's verdict flipped; its delays x(1 +- 1.5 x 0.1 %); the lowest VDDL 10 mV up and 10 mV down; a wrong netlist and a wrong GDS sha256; a missing fixture (one line naming it) | every figure x(1 +- 0.5 x 0.1 %); the landed fixture |
| xcheck_report.gate_xcheck_report_kit | every figure the reports take from tests/fixtures/kit_cells.json, for each kit cell the definitions name (the fixture read with json.load, the kit files' sha256 with hashlib), against one simulation on tests/xcheck's own decks: the bench point at every corner (12 figures each, sim.measure_edges), area, width and height (tests/xcheck/area.bbox), the lowest VDDL on its own edges + pulse decks and the verdicts of the two points printed beside it, every Monte-Carlo seed's number, verdict and delays (xr.mc_results: one run per batch, failing seeds decided on the first 15 ns), the sample count and VDDL; the same simulation against every file of ../shared/cases/c-kit-fixture-edited and against the reports' kit columns of lowest VDDL and Monte-Carlo (check_vddl_claim, check_mc_column on every seed); a problem names its key path, stored against simulated | the report tolerances (tests/gates/xcheck.py REPORT_TOL: delays and currents 0.2 %, energies 1 % + 0.5 aJ, area 0.01 um2); width and height 1 nm; Monte-Carlo delays 0.2 %; works / fails 10 mV below; verdicts, seed numbers, count and VDDL exact; no key the reports do not take | every bench figure (36), area, width and height +-1.5x; each seed's verdict flipped, its number and the count one up and down, a delay where none was measured (or +-1.5x), the Monte-Carlo VDDL 10 mV up and down; the lowest VDDL +-10 mV; each printed point's verdict flipped; every figure removed; an extra corner, bench key, entry key, kit cell and sample; a wrong netlist and GDS sha256; a missing fixture; the issue's edited fixture (slow delay_rise x0.5, fast e_vddh_cycle x2): fails naming exactly those two key paths, no other (663 probes, no new simulation) | every figure +-0.5x; the landed fixture; the reports' kit columns |
| xcheck_report.gate_xcheck_report_vddl | each report's lowest working VDDL (slow) of our cell on tests/xcheck's own decks (two settled edges, full swing, right sense; the pulse's samples within 10 % of the right rail); the kit cell's in xcheck_report.gate_xcheck_report_kit | works at the value, fails 10 mV below | the value 10 mV higher (it then works 10 mV below) and 10 mV lower (it does not work there) | the reported value |
| xcheck_report.gate_xcheck_report_mc | each report's Monte-Carlo table, our cell's column (the kit cell's: xcheck_report_kit, every seed): the 3 lowest passing and the 3 lowest failing seeds (xr.mc_rerun_seeds) re-run on tests/xcheck's own one-instance pulse deck at slow, VDDL 0.9 V (same seed, same netlist: the same draws) | the same verdict per seed; passing seeds' delays within 0.2 % (MC_DELAY_TOL) | the lowest passing seed listed as failing, the lowest failing seed listed as passing (count and list following); every listed rise delay x(1 +- 1.5 x 0.2 %) | every rise delay x(1 +- 0.5 x 0.2 %); the committed reports |
| xcheck_report.gate_xcheck_report_derived | no simulation: what the reports derive, recomputed by tests/xcheck's own code from what they list: each Monte-Carlo column's failure count, failing seeds, mean, deviation, smallest and largest from its seed table; reports/README.md's ranks from its own values | mean and deviation within the print rounding; count, seeds, smallest, largest and ranks exact | the failure count +1 and -1; the largest written as the smallest and the reverse (also as a damaged copy of the report text: caught in every column with passing samples); mean and deviation 1.5x their bound either way; smallest and largest one printed digit off; every rank r written as n + 1 - r; each column's best and worst ranks exchanged | mean and deviation 0.5x their bound either way; the committed reports |
| xcheck_report.gate_xcheck_report_estimates | the F7 dynamic and short-circuit energy per supply and corner, recomputed with its own netlist parser, operating-point deck and square-law fit | 0.5 % (+0.1 aJ) | each estimate +-1.5x | each estimate +-0.5x; the committed reports |
| hold.gate_hold_corners | every report's held VDDH current (tests/xcheck/hold.py, its own deck: one transient per state to 10 s, Gear, 5000 steps, read at 100 ms and 10 s from `wrdata`; its own reader) at the kit's mos_tt, ss, ff, sf, fs, 25 C, both input states, both times | 3 % (+0.1 fA); measured 0.3 % worst (lsup_fb_x1 fs, A high, 100 ms) | every figure 1.5x its tolerance up and down; the states swapped; the VDD current in place of the VDDH one; every figure x2 and x0.5; the 10 s figure in the 100 ms one's place where they differ; copies of the report text (tests/cases/report_damage.py, input_probes): the corner table removed, its first figure without its unit, `nan` with its unit and `-`, each row deleted (its figures named missing), its header's first cell and first column's written backwards (the table holds no worst or least figure: the ranking's worst corner is hold_derived's) | every figure 0.5x its tolerance up and down; the committed reports |
| hold.gate_hold_mismatch | every report's mismatch samples nearest 1 nA (the 3 smallest over it and the 3 largest under it, per state) re-run on this path's deck with the same seed (`.option seed=N`, one cell per deck) | the same verdict over / under 1 nA; over it the current within 3 % | each re-run sample moved across 1 nA (its verdict flipped); each over-limit current 1.5x its tolerance up and down; the least sample over 1 nA and the greatest under it moved across it, with the seed order as given and reversed (a re-run choice by max for min or by seed order leaves one out); copies of the report text: the seed table removed, a re-run sample (over 1 nA where one is) without its unit, `nan` with it and `-`, each re-run seed's row deleted (its figures named missing), the header's first cell and that column's written backwards | the over-limit currents 0.5x up and down; the committed reports |
| hold.gate_hold_derived | no simulation: each report's held-input summary (samples 1..40, count and seeds over 1 nA, the largest and its seed) from its own seed table, and reports/README.md's held columns (worst kit corner after 10 s, samples over 1 nA) from each cell's report | counts, lists and seeds exact; values as printed | the count one up and one down; an over-limit seed left out and an under-limit one listed (where a state has them); the largest written as the second largest, its seed as the second largest's (where they differ); the ranking's worst current x2 and its count one up; least for greatest, with the samples in seed order and reversed, the corners in reading order and reversed: the least sample written as the largest (value and seed, value, seed; each state whose least and largest differ), the least corner figure after 10 s and the worst after 100 ms (where it differs) written as the ranking's worst kit corner; copies of the texts: the summary, the seed table and the ranking each removed; the summary's largest, the largest sample's figure and the first cell's two ranking figures without their unit, `nan` with it and `-`; every summary row, every seed row and every cell's ranking row deleted (figures named missing); each table's header first cell and the garbled columns' headers written backwards | the committed reports; the same in reverse seed order and reverse corner order |
| hold.gate_hold_case | ../shared/cases/c-fb-held-current/*.sp run as given (a run folder with the kit's .spiceinit and build/ as the deck names it), each `.meas ... find i(VVDDH) at=T` set against the report's held figure for the deck's cell, kit corner, input state and time (read from the deck: .lib, .temp, supplies, the input's PWL, T within 0.5 % of 100 ms or 10 s) | 3 % (the case's 1 ms step ceiling gives 9.769 uA, the report 9.635 uA: 1.4 %) | the report's figure 1.5x the tolerance up and down from the case's result; the other state's, the 10 s and the tt figure in its place; the deck at 125 C, measured at 50 ms, with mismatch sections: one line naming the deck | the figure 0.5x up and down; the case against the committed report |
| hold.gate_hold_claims | what each cell's schematic text, layout-script comments, definition title, model comments and README row say of static current, against its report's held input: a clause that denies a static current (no / neither / without ... static) must name every kit section with a held current over 1 nA (either state, either time) and, if any mismatch sample is over it, the mismatch samples | every exception named in the denying clause | issue 30's old lsup_fb_x1 sentence put back in its schematic text; each exception a denial names taken out in turn; for a cell whose texts deny a static current and whose report has none, one kit section's figure and then one mismatch sample at 1.01 nA; the held tables removed; the cell's README row removed (one line naming it) | the cells' texts as committed; the same report figures at 1.00 nA |
| tail.gate_tail_energy | every report's energy after the window (tests/xcheck/tail.py, its own deck: both settled edges run on to 100 us, Gear, chgtol 1e-20, 2000 steps; the supply currents from `wrdata` integrated on the simulator's points, the other instance's current at t = 0 as the static one; its own reader), every supply, input edge and corner, both spans | 1 % (+0.5 aJ); measured 0.1 % (0.04 aJ on the figures near zero) | every figure 1.5x its tolerance up and down; per corner the edges swapped, the supplies swapped, every figure x2 and x0.5; copies of the report text (hold.py's input_probes): the table removed, its first figure without its unit, `nan` with its unit and `-`, each row deleted (its figures named missing), its header's first cell and first corner's written backwards (the table holds no worst or least figure: no least-for-greatest copy) | every figure 0.5x up and down; the committed reports |
| xcheck.gate_xcheck_waveform_math | crossing times (cubic through the two points either side) and charge of tests/xcheck against an RC circuit's analytic response, at the reference step control (0.25 ps) | 1e-4 of tau / of C V | the waveform delayed by 1.5e-4 tau either way; the current scaled so the charge moves 1.5x the tolerance either way | the waveform delayed and the charge moved 0.5x the tolerance; the undamaged RC response |
| sim.gate_sim_typ, _slow, _fast | no simulation: every cell of the run in build/char/CORNER.bench.json (flow/char.py, `make lib`: the settled edges at the bench point 0.6 ns / 5 fF and one instance on the documents' pulse, extracted netlist): every figure present (delays, energy per supply per edge, static currents, pulse samples, crossings); every pulse sample a full-swing level equal to the Verilog view's (iverilog -gspecify on the same pulse); every output change of the view against the netlist's crossings of 50 % of the output supply: same count, values, order, each between the same two input edges; at typ each model change's delay from its input edge against the settled edge delay of that input edge, and the first one (the pulse's only edge from the operating point) against its pulse crossing too; the figures against the committed Liberty at the bench point | levels within 10 % of a rail; counts, values, order and windows exact; model delays 1 % (+1 ps, the Verilog step); energies 2 % (+0.5 aJ); currents 3 % | sim.gate_sim_damaged_copies_fail, sim.gate_sim_bad_input | the real cells |
| sim.gate_sim_damaged_copies_fail | the check of sim.gate_sim_typ (sim.problems: the bench result against the Verilog view and the committed Liberty) on damaged copies of lsup_cm_x1: netlists through flow/bench.py, Verilog model copies, and copies of the build's bench result | as sim.gate_sim_typ: levels within 10 % of a rail; every output change of the model against the netlist's crossings; model delays 1 % (+1 ps); the Liberty figures within report.AGREE | netlists: A and the inner node swapped, VDD and VDDH swapped, 2x the delay, 2x the VDDH energy; models: inverted, the wrong level for 1 ns after each input edge, specify delays x(1 +- 1.5 %), x1.1 and x0.9; results: an output level 1 mV past 10 % of either rail, the pulse crossings one fewer, two more, one value flipped, two exchanged, one in the next window; each figure, the crossings and the samples absent | specify delays x(1 +- 0.5 %); levels exactly at 10 % of a rail; a crossing 1 ps before its window's end; the real cell (the build's bench JSON at typ) |
| sim.gate_sim_report_matches_liberty | no simulation: every figure of each cell in reports/CELL.md (delays, energy per supply per edge, static currents) against the committed Liberty (views/) at the bench point, every corner: the committed report and Liberty belong together | report.AGREE: delays 1 % (+1 ps), energies 2 % (+0.5 aJ), static currents 3 % (+0.1 fA) | each figure of every cell x(1 +- 1.5 x its tolerance) at typ | x(1 +- 0.5 x its tolerance); the committed reports |
| sim.gate_sim_report_fresh | no simulation: build/reports (`make report`) are what their data renders and hold the fresh Liberty's and the fixture's figures exactly; every table of reports/CELL.md (every cell of the run), reports/README.md (when the build made every cell's report) and the cells' rows of tests/unmet.tsv against them; each floor of report.FRESH and report.AGREE below 1 % of the smallest figure of its kind | report.FRESH: 1 % (floors 0.01 ps, 0.1 aJ, 0.1 fA); volts 1 mV; area 0.001 um2; counts, seed lists and ranks exact | every bench figure of both columns at every corner and every estimate x(1 +- 1.5 %); the lowest VDDL one grid step (10 mV) up and down; the Monte-Carlo failure count one up and one down (a seed flipped); every Monte-Carlo rise delay x(1 +- 1.5 %); a deleted and a stale unmet row | every figure x(1 +- 0.5 %) (the unmet rows follow the moved figures); the build's own reports |
| liberty.gate_liberty_fresh_matches_committed | views/ Liberty against a fresh `make lib` | 1 % (times: or 0.5 ps; the smallest time is 68 ps, so 1 % rules) | each kind of figure (6 tables, 7 attributes) +1.5 % and -1.5 % | each kind +0.5 % and -0.5 %; the fresh Liberty itself |
| liberty.gate_liberty_libcheck | flow/libcheck.py: pg_pin, voltage_map, related power/ground/pg pins, level-shifter attributes, table shapes | no problem | related_power_pin missing and unknown, related_ground_pin missing, related_pg_pin unknown, voltage_map missing, pg_type missing, a values row one short and one long, an index not increasing, is_level_shifter missing, level_shifter_type unknown, output function missing | committed and fresh files |
| liberty.gate_liberty_limits_rule | char.limits() on synthetic grids | max_capacitance where the worst output transition reaches the largest slew index, never past the last load index; every point working | transitions 1 ps past the largest slew index at a load index: a limit below that index; a point missing its rail: an error naming its log | the transition exactly at the index: that load; within the table: the last indices |
| liberty.gate_liberty_operating_point_rule | char.operating_point_problems(), the guard that every transient instance starts from the leakage deck's DC state (lsup_fb_x1 has a second DC solution ngspice can land on), on a synthetic grid of the first cell's arcs whose instance currents are the committed typ Liberty's leakage | each instance's supply current within 1 % of the leakage deck's (char.OP_AGREE), or 1 fA (OP_FLOOR_A) where it is near zero | each current x(1 +- 1.5 %): a problem naming the supply and the instance's log; a current of 0 A against a leakage of 1.5x the floor | each current x(1 +- 0.5 %); 0 A against 0.5x the floor; the exact grid |
| liberty.gate_liberty_sta_path | OpenSTA's delay on flop -> CELL -> output (every cell, every corner; the path written from the cell's definition) against libcheck.lookup | 1e-5 ns | every delay +1.5e-5 and -1.5e-5 ns; halved | +-0.5e-5 ns |
| liberty.gate_liberty_verilog_delays | views/coshift.v specify delays against the typ Liberty at the bench point | 1e-6 relative | one delay x(1 +- 1.5e-6), x1.1 | one delay x(1 +- 0.5e-6); the committed view |

**Block** (one gate runs the flow once: ORFS, OpenSTA at typ, slow and fast in one session per corner, DRC, LVS, the VDDH cut count, and one LVS run of a VDDH-open copy per row and master beside an unchanged copy)

| gate | checks | limit | just past: must fail | must pass |
|---|---|---|---|---|
| block.gate_block_signoff | constraints in force against block/spec (the generated SDC, ORFS's 6_final.sdc and each corner's sign-off SDC as OpenSTA reads them back; ABC period, driver and load; each corner's Liberty files and RCX rules, for typ, slow and fast; the derates, measured as the arrival ratio with and without them) | equal (1e-6; derates 1e-5) | each spec value one step off either way (period, delays, max_transition +-1 ps; load, max_capacitance +-0.1 fF; fanout +-1; each derate +-0.001; driving cell one drive down and up, wrong pin); each of the 10 SDC commands removed; an extra clock uncertainty, false path, input transition on clk; ABC period +-1 ps, load +-0.1 fF, another driver; per corner (typ, slow, fast): its coshift view swapped for the next corner's (fast reads typ's), in ORFS and in OpenSTA; its kit Liberty at another voltage (fast: 1p65V); the corner missing in ORFS and in the sign-off; timed with another SPEF; an extra corner in ORFS and in the sign-off; RC rules renamed or listed twice | the flow's own files |
| | timing of 6_final.v with 6_final.spef (OpenSTA, every net annotated, every corner) | setup WNS >= 0 at slow, hold WNS >= 0 at fast; 0 max-slew, max-capacitance, max-fanout violations at typ, slow and fast | period 1 ps under (period - setup WNS at slow); hold uncertainty 1 ps over the hold slack at fast; max_transition 1 ps under the worst slew; max_capacitance 0.1 fF under the worst load; max_fanout 1 under the worst; a SPEF with one net removed | each probe at its limit; each OpenSTA session's first case run again at its end gives the same result and SDC read-back (nothing carried over between cases) |
| | cells, instances, VDDH, sign-off | every cell of cells/ instantiated in block/coshift_block.v; each master's routed count = the design's; every VDDH master instance's VDDH pin (from its definition) on net VDDH; DRC 0 (kit decks, NW.b1.nets, NW.b1.merged); LVS match | the design without one cell's instances (each cell); a routed netlist with one instance fewer and one more (each master); each VDDH master's first instance with its VDDH pin renamed; a clip with two Metal2 squares 0.10 um apart (M2.b); in each of the two rows, each master's first instance with its VDDH Via2 cuts removed (6 copies side by side in one LVS run, each its own circuit: each must mismatch) | the routed block with every cell; the unchanged copy in that LVS run matches |
| | VDDH Via2 cuts per VDDH master instance: Via2 cuts inside both its VDDH track (the Metal2 under its VDDH label = its LEF pin) and the VDDH Metal3 strap (net VDDH in the routed GDS), against its master's full set: the hook's rule (flow/block.py, used by block/post_pdn.tcl: one Via2_XX every 0.96 um on the track's centre line from 0.48 um inside each end) on the pin geometry, when the via's cut (0.19 um, tech LEF) fits across the strap's width; Via2 on the track off the strap | found = full set (11, 12, 20 for lsup_cm_x1, lsup_fb_x1, lsup_kp_x1; 86 in the block), 0 stray | each master's first instance with one cut removed (full - 1) and with one added half a pitch past its first (full + 1); the instance with the largest set left with one cut (1 of 20); one cut moved half its height off the strap (full - 1, 1 stray); the row-0 strap 10 nm narrower than a cut (full set 0 on each instance of the row): each fails on exactly the damaged instance(s), the line naming the instance and the counts | the routed block (every instance at its full set); the row-0 strap exactly as wide as a cut |

**Roadmap and unmet list** (no simulation: which deliverables of ../shared/ROADMAP.md are built is decided from the tree by the evidence rules of tests/roadmap_evidence.tsv, flow/roadmap.py)

| gate | checks | limit | just past: must fail | must pass |
|---|---|---|---|---|
| unmet.gate_unmet_rows_and_copy | tests/unmet.tsv's `roadmap/` rows against the IDs flow/roadmap.py decides are built from the tree (evidence rules, tests/roadmap_evidence.tsv); tests/fixtures/roadmap.tsv against a fresh extraction of ../shared/ROADMAP.md; the evidence table itself | one row, exactly the fresh text, per unbuilt ID; none for a built ID, an unknown ID, or twice; the copy equal line for line, its date line aside (sha256 included); every roadmap ID has evidence, no evidence for an ID not in the roadmap, known rules with the right number of arguments; ../shared unreadable: exactly one line | each unbuilt ID's row dropped (19 copies); a row added for each built ID (10); an unbuilt row's ID changed to an unknown one (C49) and to another unbuilt one (C5: two rows, C4 missing); each of its 3 other columns changed; the copy with one row removed, one extra row, both at once (same length), one deliverable changed by one character, its sha256 changed; the evidence of a built and of an unbuilt ID removed, a line for an ID not in the roadmap (Z1), an unknown rule, one argument too many; ../shared absent (one line); a roadmap with the section renamed, a column renamed, an ID listed twice, a row one cell short (one line each) | the committed files |
| unmet.gate_unmet_evidence | in a copy of the working tree (no build/, no .git), each damage of each evidence line of each built ID (flow/roadmap.py RULES damages) | the damaged ID turns unbuilt and the gate fails on its missing row | 59 damages over the 10 built IDs: a file removed (template, case files); a gate function renamed; a cell's definition removed, its LEF macro, its cell in each corner's Liberty, its Verilog module renamed, its report removed; a string literal changed (the libcheck probe); report rows removed, one corner's value removed (each label, each corner); one cell's block instances removed (each cell) | the copy before and after: same status as the tree, no problem |
| unmet.gate_unmet_evidence_planted | the other side: for each unbuilt ID and each set of its evidence lines, a copy of the tree with that evidence planted (tests/cases/roadmap_plant.py: cells copied under the deliverable's name into every view, tie/fill/tap cells made from a real cell's definition, files, gate functions, report rows, power_down_function, CDL/PG-Verilog lines) | the planted ID turns built and the gate fails on the row it keeps; each damage of the planted evidence turns it unbuilt again | 19 plantings (C10 both ways: a tap cell, and the tapless DRC gate), 141 damages of planted evidence | (R2 is not planted: flow/celldef.py allows a level shifter only one input, so no enable-gated shifter can be defined yet; roadmap_plant.UNPLANTABLE = kind_inputs) |

**Planted bugs** (no simulation). A bug planted in code is a patch a test applies to a copy of a code file and then runs; damaged copies of data (Liberty, LEF, views, netlists, reports, SDC, SPEF, logs, definitions, the roadmap evidence of tests/cases/roadmap_plant.py) are handed to a checker to be rejected and carry no marker. A file without comment syntax (a JSON definition, an xschem schematic) cannot say it was patched, so plant() refuses it: no bug is planted in one. The scan follows a path through names assigned in the same function and through parameters into the callers; a path it cannot follow (built from a loop variable or a table entry, as the roadmap damages of flow/roadmap.py are) is not seen, so a bypass written that way would pass the scan.

| gate | checks | limit | just past: must fail | must pass |
|---|---|---|---|---|
| code_bugs.gate_code_bugs_marked | every bug a test plants in a copy of the project's code (flow/, template/, cells/ scripts and models, block/ scripts, the Makefile, .ci/run, tests/ code) goes through tests/cases/planted_bug.py plant(), the one way: the patch must match exactly as often as asked, and the copy then starts (after a `#!` line) with `DELIBERATE TEST BUG (who): what` in its own comment syntax; a static scan of tests/ for any other write into a code file's path (write_text/write_bytes, open for writing, shutil/os copies and moves of anything but the original, `sed -i` or `patch`, helper functions followed into their callers); the committed layout damage scripts tests/cases/*.tcl start with the same marker | no bypass; every marker on the first line it may take, in the file's comment syntax, naming who planted it and what | the gates' planting sites as they were written before (parasitics' re.subn + write_text of flow/pex.tcl, input.py's prepend to flow/pex.tcl and its stub tests/run.py), a helper writing cells/CELL/CELL.tcl, open(Makefile, "a"), `sed -i` on flow/pex.tcl, a patched file copied over flow/pex.py, .ci/run rewritten by write_bytes: each flagged; a patched copy without marker, the marker one line past the first it may take (line 2; line 3 below a `#!` line), a `//` marker in Tcl, `#` in Verilog, `*` in Python, the marker above the `#!` line, a marker without what it plants, an unclosed `/*` in Liberty: each reported; plant() with no match, more matches than asked, on a JSON file (no comment syntax), with a two-line reason or one ending in a backslash: refused, the file untouched | the tree (3 plant() sites: parasitics 1, input 2; 14 layout damage scripts); plant() on copies of flow/pex.tcl, tests/run.py (`#!` kept first, compiles), a cell's Verilog, .ci/run (bash -n) and the Makefile: marked, nothing else changed; plant() itself, new test files and data copies (tests/cost.tsv, a LEF) and the runner copied unchanged: not flagged |

**This table** (no simulation)

| gate | checks | limit | just past: must fail | must pass |
|---|---|---|---|---|
| readme.gate_readme_describes_every_gate | every gate tests/run.py discovers against this table's rows (tests/gates/readme.py reads them; `mod.gate_x_typ, _slow, _fast` names three) | each gate in a row of five cells; 'checks' at least 4 words, 'limit' and 'must pass' at least one, 'just past' at least two; every gate a row names exists | a row's text replaced by two numbers (as eight rows once were); a row deleted; a gate with no row; a row naming a gate one letter longer; each of the four cells emptied in turn; 'checks' cut to 3 words | 'checks' cut to exactly 4 words; this README |

**Bad input and the build** (one clear line, exit 2, nothing written; a missing kit is `nokit`)

| gate | checks | limit | just past: must fail | must pass |
|---|---|---|---|---|
| input.gate_input_no_kit | every flow script that needs the kit, run without it | `nokit:` in one line, nothing written | PDK_ROOT unset; PDK_ROOT an empty folder | the same scripts with the kit in place (every build step of the run) |
| input.gate_input_unknown_cell, input.gate_input_make_unknown_cell | every flow script, and `make lvs CELLS=...` | the flow's `error: unknown cell 'NAME' (cells: ...)`, nothing built | 'no_such_cell'; a real name one character short and one long; a good cell beside a bad one (make) | a known cell |
| input.gate_input_missing_tool, input.gate_input_ci_missing_tool | flow scripts without their tool; `.ci/run --check-tools` | one line naming the tool | PATH without magic / ngspice / xschem; each tool of .ci/run's TOOLS missing in turn; FLOW_HOME without ORFS | every tool present |
| input.gate_input_make_test_fails_on_build_error | `make test` in a copy of the tree whose extraction fails | exit non-zero, `0 passed, 1 failed`, no gate run, the error's log exists, no stale output | flow/pex.tcl raising first, and the copy's tests/run.py two prints that run no gate (each a bug planted by planted_bug.plant(), its first line saying so), with an old extracted netlist planted | (the real `make test`) |
| input.gate_input_bad_netlist, xcheck.gate_xcheck_bad_input, sim.gate_sim_bad_input | a netlist ngspice rejects, a missing Liberty, LEF or netlist; the build's bench JSON (sim.char_bench) | one line naming the file and the fault (and an existing log) | each bad input; the JSON missing, not JSON, without its cells table, of another corner, one cell short, one extra cell | the run's cells exactly |
| input.gate_input_bad_definition | flow/celldef.py on damaged copies of every cell's CELL.json (`celldef.py --file PATH`) | one line `error: bad cell definition PATH: ...` naming the fault, exit 2 | a key missing and an unknown key; the cell name not the folder's; an unknown kind; a signal pin without related_power, with an unknown one, with a ground pin as related_power; related_ground missing and a power pin as related_ground; an output without function, naming an unknown pin, with a bad character; a pin listed twice; an unknown direction; a power pin without supply and with an unknown one; no ground pin; the two supplies swapped (LH needs the input on vddl); a kit_cell pin map one short and one long; not JSON | the cell's own definition |
| input.gate_input_runner_reports_nokit, input.gate_input_checks_fire | tests/run.py counts NOKIT as failed; the one-line and leftover checks themselves | a NOKIT gate printed, counted failed (`0 passed, 1 failed`) and a non-zero exit; one line with the right first word and exit 2, no file left | a traceback, exit 0, a wrong first word, a file left in build/, an output left in the run folder | a real kit script's one line (gate_input_no_kit, gate_input_unknown_cell) |
| input.gate_input_runner_stages | tests/run.py on stub gates in a copy of the runner, flow/ and the definitions: the start order, the stages | gates start longest first by tests/cost.tsv, unmeasured ones first; a stage-1 failure ends the run with the summary line; stage 2 counts stage 1's gates | a failing stage-1 gate: exit 1, `3 passed, 1 failed`, and stage 2 then refuses (`0 passed, 1 failed`); a failed stage-2 build counts one failure (`4 passed, 1 failed`) | the order unmeasured, 9 s, 5 s, 1 s; stage 1 passing, stage 2 with no other cell says so and ends `4 passed, 0 failed` |

**Why 0.1 % still catches a swapped edge.** The corner gates check nine points of every table:
the diagonal (every row and every column), [0][5], [5][0] and the bench point [3][1]. Rise and
fall delays differ least at the bench point of lsup_cm_x1 at typ (0.71 %), by 1.35 % and more
elsewhere (lsup_cm_x1 fast 1.35 %, slow 2.94 %), so a swap moves at least one checked point by
7 times the tolerance; transitions differ by 5.7 % or more at some checked point of every cell
and corner. A transposed table changes only the off-diagonal points ([0][5], [5][0], [3][1]);
two rows or two columns exchanged move a diagonal point.

## CI time budget
Budget: 60 min on 2 cores for `bash .ci/run` on a fresh clone with an empty HOME, as the library
grows to 25 cells. Everything runs one thread per tool (`--density_thr=1 --mp=1` for KLayout DRC,
`num_threads=1` for ngspice, `sta -threads 1`); `tests/run.py` runs `nproc` gates at once, each
in its own folder under build/tests/, longest first.

Measured 2026-12-17 on this machine, pinned to 2 cores (`taskset -c 4,5`), three cells, three
corners, fresh clones with an empty HOME, the two trees one after the other on the same idle
machine (`make cost` on each run's records):

| tree | `make test` wall (2 cores) | gates | core-s | per logic cell (2-core min) | projected: 25 cells (20 logic, 5 physical-only) |
|---|---|---|---|---|---|
| before issues 20-25 (ccf5eb5) | 12.1 min (726 s) | 53 | 1423 | 2.7 | 59.7 min |
| after issues 20-25 (3003ac8) | 14.2 min (850 s) | 63 | 1675 | 3.4 | **73.8 min: over the budget** |
| after issues 28-32 (this tree, 1f66181; `taskset -c 0,1`, a later hour) | 13.6 min (817 s) | 68 | 1606 | 3.3 | **71.6 min: over the budget** |

The same tree ccf5eb5 took 9 min 8 s when issue 14 measured it on this machine; today's machine
is about a third slower, so only runs of one day are compared here. What the issues added
(2-core run, wall s / core-s):

| added by | build (report step) | gates |
|---|---|---|
| issue 20: port order in LVS | - | lvs.gate_lvs_match_port_swaps_caught 39 / 37 (two more LVS runs per cell; the former gate_lvs_match 14 / 13), lvs.gate_lvs_port_order_case 29 / 18 |
| issue 21: every kit figure re-simulated | - | xcheck_report.gate_xcheck_report_kit 12 / 17 (5 / 5 before: every seed batched in one ngspice run) |
| issue 22: held input at five kit corners and 40 mismatch samples per state | 94 core-s (3 cells: 60 decks of the corners 24, 6 mismatch runs of 40 seeds 70) | hold.gate_hold_corners 28 / 33, hold.gate_hold_mismatch 13 / 14, hold.gate_hold_case and _derived under 1 s |
| issue 23: second extraction | - | parasitics.* under 1 s each |
| issue 24: energy after the window | 16 core-s (one 100 us deck per cell and corner) | tail.gate_tail_energy 13 / 17 |
| issue 25: the gate table read | - | readme.gate_readme_describes_every_gate 0.1 s |
| issues 28-32: one netlist per layout, views' port order, texts' claims, probes, planted-bug markers | - (sorting the capacitors: under 0.1 s) | parasitics.gate_parasitics_canonical_order 7 / 7 (four held decks of one seed), code_bugs.gate_code_bugs_marked 1 / 1, lvs.gate_lvs_views_port_order and _verilog_model_port_order, hold.gate_hold_claims under 1 s; the hold and tail probes under 1 s in all |

| build step (2 cores, after) | wall s | core-s |
|---|---|---|
| report | 242 | 482 |
| lib_typ_1p20V_3p30V_25C | 161 | 164 |
| lib_fast_1p32V_3p60V_m40C | 86 | 150 |
| lib_slow_1p08V_3p00V_125C | 144 | 141 |
| gds, pex, netlist, lef, verilog | 4 | 4 |

What a cell adds (`make cost`: each tool run belongs to the cell its command or folder names;
batched runs, the DRC and the block, count as fixed; gates that work on lsup_cm_x1 alone, such
as the LVS damage and port-order case gates, are counted as that cell's): lsup_cm_x1 2.4 min,
lsup_fb_x1 2.6 min, lsup_kp_x1 5.0 min of 2-core time in the 1f66181 run (5.2 in 3003ac8's: the
report's 50 Monte-Carlo samples 175 core-s and the Liberty 277 core-s of its 615; its 22
extracted devices against 10 and 11 make every deck 2-3 times slower), 3.3 min on average; the
fixed part 3.6 min. lsup_fb_x1 and
lsup_kp_x1 are over the 2.5 min a logic cell may add, and the projection to 25 cells is over 60
min: rows of tests/unmet.tsv (ci/, written by `make cost --write` from the 1f66181 2-core run). A
physical-only cell (tie, fill, tap) goes through the layout steps and gates only: 0.3 min by the
same attribution (no such cell exists yet to measure).

| projection (2 cores, as the 1f66181 run packed its core-seconds: 0.509 s per core-s) | minutes |
|---|---|
| 12 cells, release 1 (7 logic, 5 physical-only) | 28.3 |
| 25 cells, release 2 (20 logic, 5 physical-only) | 71.6 |
| 12 cells, all logic | 43.6 |
| 25 cells, all logic | 86.9 |

The block gate (217 s, one ORFS run) is the longest single gate and fixed: its design
(block/coshift_block.v) holds two of each cell. ngspice is the rest: the Liberty (455 core-s,
the three corners in parallel), the report's Monte-Carlo (50 samples per cell, 348 core-s), the
held input (94 core-s) and the cross-checks. Where the 60 minutes can come back from, measured
but not done here: an ngspice start costs 0.15 s against 1.4-3.5 s for a Monte-Carlo sample, so
batching the report's samples (as tests/xcheck and the held input already do) saves under 10 %
of them; the per-cell cost is the simulation itself, so the budget for 20 more logic cells needs
cheaper decks (a looser step control, proven by `make accuracy`) or fewer decks per figure (the
Liberty runs one deck per slew: 18 per cell).

## Decisions worth knowing
- **Compute once, compare twice.** Each simulated figure is computed once by the build and
  once by tests/xcheck; no gate re-simulates what the build or another gate simulated on the
  same inputs. The report's bench figures of our cells are read from the fresh Liberty, the
  Verilog model is checked against the pulse deck char.py runs anyway (build/char/CORNER.bench.json),
  the report is written by the build and compared as text, and the kit's sg13g2_LevelUp, which
  does not change with our work, is measured once into tests/fixtures/kit_cells.json;
  tests/xcheck simulates every figure the reports take from it once a run and compares that
  with the fixture, the issue's edited copy and the reports' kit columns (the flow's bench
  re-simulates a fixed sample, so a changed kit or bench fails a gate). What only the report
  has is simulated once by the flow (the lowest VDDL from the committed value and 10 mV below;
  50 Monte-Carlo seeds) and once by tests/xcheck (the same two points; the 3 lowest passing and
  3 lowest failing seeds of our cell's column, every seed of the kit cell's). The damaged copies remain new
  inputs and are simulated. The parasitics likewise: the build extracts each layout once
  (flow/pex.py), tests/xcheck once per run for all cells, and that one extraction is compared
  with the built netlists, the issue's case and every damaged copy.
- **One kit DRC run per check.** flow/drc.py places every cell in every context (and the limit
  copies and probes) in one layout, 40 um apart (2 x LU.a/LU.b: a cell's missing tie must not be
  hidden by a neighbour's; at 10 um it was), each placement with its own copy of every cell
  (KLayout's report names one example instance per cell), and counts each marker in the
  placement that holds it, so a violation still names its cell and context.
- **Test stages.** The level shifters (kinds LH, HL) are built and checked first, the block
  with them; the other kinds after, only when stage 1 passed. Library-wide files (LEF,
  Liberty, Verilog) hold the cells of the stage's build: stage 2 rebuilds them for all cells
  (flow/char.py characterises each cell on its own, so a stage-2 cell adds only its own decks,
  but the stage-1 cells' decks run again in that rebuild: to be cached per cell once stage 2
  has cells). The block's design (block/coshift_block.v) names its cells; it runs in stage 1.
- **DigiBnd.** A 3.3 V NWell fits in a 3.78 um row only with the kit's digital-cell values
  (rule manual section 8.1: NW.c1/d1 0.31, NW.e1/f1 0.24 inside DigiBnd, which "must be used when
  using IHP's standard digital libraries"). Every coshift cell carries DigiBnd (16/0) over its box.
  template/README.md traces every edge of the row to its rule.
- **NW.b1 by device-aware nets.** The kit deck's NW.b1 traces NWell nets through transistor
  channels, so in a level shifter the 1.2 V and 3.3 V NWells look like one net and NW.b1 never
  fires. flow/drc.py adds NW.b1.nets (nets through source/drain Activ only) to every DRC run; it is
  stricter than the kit deck, never looser. Two NWells drawn touching are one shape, which no
  spacing rule sees; NW.b1.merged (also every run) fails a merged NWell with ties on two nets or
  with both 1.2 V and 3.3 V PMOS.
- **LVS by pin name.** KLayout pairs nets by topology; with VDD and VDDH labels swapped it still
  reports a match. flow/lvs.py also requires every schematic pin to sit on the layout net of the
  same name. **And by port order:** KLayout pairs pins by their nets, so a CDL whose `.subckt`
  line lists A and X (or VDD and VDDH) in each other's place still matches in the kit deck, yet
  connects A to X for every user who instantiates the cell by position. flow/lvs.py reads the
  `.subckt` line from the netlist file (the deck's own copy drops a port that no device uses) and
  requires exactly the definition's pins in its order (cells/CELL/CELL.json: `A X VDD VDDH VSS`).
  Every view that lists the ports follows that order: the schematic SPICE and CDL, the extracted
  netlist and the LEF's PINs list `A X VDD VDDH VSS`; the Verilog view and the models it is made
  from have the signal pins only, `module lsup_cm_x1 (A, X);` (unlike the kit, whose
  sg13g2_stdcell.v lists the output first, `(Y, A)`, as its CDL does); each corner's Liberty lists
  its pg_pins `VDD VDDH VSS`, then its pins `A X`. The LEF and Liberty writers take the order from
  the definition; flow/netlist.py, flow/pex.py and flow/verilog.py refuse a symbol, a layout's port
  numbers or a model header out of order (one line naming the file); and
  lvs.gate_lvs_views_port_order reads every one of these files with readers of its own and fails
  on two ports exchanged, a port missing or extra, an unreadable port list or a missing file.
  (Until issue 29 the Verilog view listed `(X, A)` while this paragraph said it followed the
  definition.)
- **A cell is its folder.** cells/CELL/CELL.json is the one description of a cell's ports
  (flow/celldef.py checks it; a bad one is one line naming the file and the fault). flow/ names
  no cell and no pin of one cell: the Liberty's pins, pg_pins, voltage_map, arcs, timing sense,
  when-states and level-shifter attributes, the LEF's pins, the benches' wiring, the reports'
  labels and kit cell, and the block's masters all come from the definitions; the symbol, the
  extracted netlist and the Verilog model are checked against them.
- **VDDH in the block.** Every cell of cells/ is in the block (block/coshift_block.v: two of
  each, one per row); the gate fails when one is missing. flow/block.py names no cell: the
  masters are the cells the design instantiates, and those whose definition has a power pin on
  supply vddh (with that pin's name) go to block/*.tcl as COSHIFT_VDDH_MASTERS. They are placed
  LOCKED in two rows, each under a Metal3 VDDH strap from pdngen; every master's VDDH track must
  lie at one height, and a hook drops Via2 cuts onto each track (pdngen will not via onto a cell
  pin). LVS of the merged GDS proves it; for each row and each master in it, a copy with that
  master's first instance's cuts removed fails LVS. LVS alone still matches with 19 of ls2's 20
  cuts gone (one cut connects), so the block also counts, for every shifter instance, the Via2
  cuts joining its track to the strap against its master's full set (the hook's rule on the pin
  geometry and the strap width; the rule's numbers live once, in flow/block.py).
- **Block constraints from one spec.** flow/block.py writes the SDC from block/spec and hands
  ORFS the settings that follow from it, including each corner's Liberty
  (ADDITIONAL_TYP/SLOW/FAST_LIBS next to the platform's sg13g2_stdcell typ_1p20V_25C,
  slow_1p08V_125C and fast_1p32V_m40C); the gate reads back what OpenSTA and ORFS hold. Setup
  signs off at slow, hold at fast, the transition/capacitance/fanout limits at all three. The
  platform has one RCX rule set (no RC corners), so every corner is timed with its SPEF. In this
  block the only hold paths are inputs into flops, and the smallest hold slack is at slow (1.946
  ns against 1.972 ns at fast). OpenSTA treats a capacitance miss under 1 fF as none, so
  block/sta.tcl counts `(VIOLATED)` lines of every checked pin itself. block.py reads the library
  from build/ (`--library DIR` or COSHIFT_LIBRARY), so a run can work from a copy that others'
  builds cannot change.
- **The planted fault is seen in the held current, not in the operating point.** With MP31's
  gate on MIR instead of X, lsup_fb_x1's diode branch is cut while MIR is still rising; MIR
  stalls near 2.1 V and the output buffer draws crowbar current (about 1 uA typ) until leakage
  lifts MIR over milliseconds. The settled operating point is the state after that (0.38 pA,
  like the clean cell's 0.44 pA), so tests/gates/fault.py reads the VDDH current 1 us after the
  edge. A mirror strong enough to make lsup_fb_x1 faster than LevelUp lets the faulted copy's
  MIR reach its rail too, and the fault then shows only in LVS and in the rise delay (measured
  while sizing: 4 nA to 8.7 pA held current with MP12 0.5 to 1.0 um in a 27-site version).
- **Area** in reports/ is the layout bounding box for every column, because the kit's
  sg13g2_LevelUp has neither a LEF entry nor a prBoundary; the placement areas (LEF SIZE) are
  10.56, 11.52 and 19.68 x 3.78 um (lsup_cm_x1, lsup_fb_x1, lsup_kp_x1).
- Every named tool and package is used as named; no substitute was needed.
