# lsup_cm_x1 vs the kit's sg13g2_LevelUp

1.2 V -> 3.3 V current-mirror up-shifter (diode PMOS, mirror PMOS, NMOS pair, input inverter on VDDL).
Written by the build (`make report`: flow/report.py into build/reports/, published here by `make`);
tests/gates/sim.py fails when any table of this file, reports/README.md or the lsup_cm_x1 rows of
tests/unmet.tsv disagree with the build's, and when lsup_cm_x1's figures disagree with the committed
Liberty at the bench point (0.6 ns, 0.005 pF); tests/gates/xcheck.py and
tests/gates/xcheck_report.py re-simulate lsup_cm_x1's bench figures, its lowest VDDL, a fixed few
Monte-Carlo seeds and the estimates on their own decks and recompute the Monte-Carlo statistics;
every figure of sg13g2_LevelUp this file takes from tests/fixtures/kit_cells.json is re-simulated by
tests/gates/xcheck_report.py's own decks, and a fixed sample of it by the flow's bench (report_kit);
tests/gates/hold.py and tests/gates/tail.py re-simulate the held currents and the energy after the window.

Bench, the same definition for both cells: the input from an ideal source with the
reference documents' 1 ns edge (0.6 ns 20-80 %), starting from the settled DC state of the
level it leaves; load 5 fF to ground at the output. lsup_cm_x1: its Liberty (flow/char.py on its
Magic-extracted netlist, build/pex, with parasitic C) at that index point: cell_rise/cell_fall by
timing sense, internal_power per supply plus 1/2 C V^2 of the load on the output's supply,
leakage_power per state and supply over its voltage. sg13g2_LevelUp: flow/bench.py on the kit's own
netlist (sg13g2_io.spi, pins A=i X=o VDD=vdd VDDH=iovdd VSS=vss), measured once into
tests/fixtures/kit_cells.json (make kit-fixture).
Corners: typ = mos_tt, 25 C, VDD 1.2 V, VDDH 3.3 V; slow = mos_ss, 125 C, VDD 1.08 V, VDDH 3.0 V; fast = mos_ff, -40 C, VDD 1.32 V, VDDH 3.6 V.
Delays from the input's 50 % to the output's 50 %, each of its own supply. Energy per transition,
per supply: the supply's energy over the 20 ns after the input edge starts, less its settled
static current (before the input's 50 % point that of the state left, after it that of the state
reached); it includes the load's charge (C V^2 from the output's supply when X rises). A full
cycle is the sum of both edges; the comparison with sg13g2_LevelUp uses it, not single edges. Static
currents: operating point (settled DC). Area: bounding box of all drawn layers
(lsup_cm_x1 11.040 x 4.390 um, sg13g2_LevelUp 4.750 x 20.040 um).

| figure | lsup_cm_x1 typ | sg13g2_LevelUp typ | lsup_cm_x1 slow | sg13g2_LevelUp slow | lsup_cm_x1 fast | sg13g2_LevelUp fast |
| --- | --- | --- | --- | --- | --- | --- |
| area (layout bounding box, all layers) | 48.466 um2 | 95.190 um2 | 48.466 um2 | 95.190 um2 | 48.466 um2 | 95.190 um2 |
| delay rise (A 50 % VDDL -> X 50 % VDDH) | 677.9 ps | 846.6 ps | 1.087 ns | 1.597 ns | 489.6 ps | 579.7 ps |
| delay fall (A 50 % VDDL -> X 50 % VDDH) | 673.1 ps | 682.4 ps | 1.26 ns | 1.317 ns | 398 ps | 444.5 ps |
| energy from VDDL, A rising | 70.44 aJ | 2.532 fJ | -447 aJ | -1.167 fJ | 3.2 fJ | 19.79 fJ |
| energy from VDDL, A falling | 8.028 fJ | 33.63 fJ | 5.614 fJ | 22.07 fJ | 13.57 fJ | 60.97 fJ |
| energy from VDDL, full cycle | 8.098 fJ | 36.17 fJ | 5.167 fJ | 20.9 fJ | 16.77 fJ | 80.76 fJ |
| energy from VDDH, A rising | 148 fJ | 414.6 fJ | 123.2 fJ | 402 fJ | 191.3 fJ | 485.2 fJ |
| energy from VDDH, A falling | 44.79 fJ | 344.3 fJ | 43.13 fJ | 287.6 fJ | 48.92 fJ | 450.8 fJ |
| energy from VDDH, full cycle | 192.8 fJ | 758.9 fJ | 166.3 fJ | 689.6 fJ | 240.3 fJ | 936 fJ |
| static current from VDDL, A high | 39.87 pA | 154.3 pA | 374.3 pA | 1.761 nA | 20.2 pA | 62.56 pA |
| static current from VDDL, A low | 28.37 pA | 169.7 pA | 101.1 pA | 713.1 pA | 48.32 pA | 260.8 pA |
| static current from VDDH, A high | 585 fA | 575.3 fA | 44.9 pA | 41.23 pA | 1.575 pA | 564.7 fA |
| static current from VDDH, A low | 27.24 uA | 1.188 pA | 11.36 uA | 91.76 pA | 56.59 uA | 7.414 pA |

## Energy after the window

What each edge of lsup_cm_x1 still draws after the 20 ns of the energy figures above: the bench's
settled edges (same edge, load and corners) run on to 100 us after the edge starts (flow/bench.py
deck(tail_ns=...): Gear, chgtol 1e-20, abstol 1e-15 A, 1000 steps), and each supply's energy
from the window's end to 100 us, and over its last decade (10 us to 100 us), less the settled static
current of the state reached, as in the window figure. The window figure plus the first is the
energy of an edge followed by 100 us of rest; the last decade is what a 1/t tail still adds per decade
at 100 us (near zero: settled). Not run for sg13g2_LevelUp. tests/gates/tail.py re-simulates every
figure on its own deck.

| energy after the window | typ | slow | fast |
| --- | --- | --- | --- |
| energy from VDDL, A rising, 20 ns to 100 us | -2.351 aJ | -2.435 aJ | -1.975 aJ |
| energy from VDDL, A rising, 10 us to 100 us | -0.6143 aJ | -0.3109 aJ | -0.5143 aJ |
| energy from VDDL, A falling, 20 ns to 100 us | 0.0001268 aJ | 4.185e-05 aJ | -0.00034 aJ |
| energy from VDDL, A falling, 10 us to 100 us | 0.0001132 aJ | 3.688e-05 aJ | -0.0003053 aJ |
| energy from VDDH, A rising, 20 ns to 100 us | 14.57 fJ | 12.62 fJ | 15.13 fJ |
| energy from VDDH, A rising, 10 us to 100 us | 3.873 fJ | 1.429 fJ | 3.936 fJ |
| energy from VDDH, A falling, 20 ns to 100 us | 0.02848 aJ | 0.02414 aJ | -0.03203 aJ |
| energy from VDDH, A falling, 10 us to 100 us | 0.02603 aJ | 0.02196 aJ | -0.02908 aJ |

## Lowest working VDDL (slow corner, VDDH 3 V)

The full bench (both settled edges and the pulse) at mos_ss, 125 C, VDDH 3 V,
with VDDL on a 10 mV grid; the cell works when every figure is measured and every
pulse sample lies within 10 % of the rail its function gives. The value works and
10 mV below fails: both points are simulated and listed (an x marks the point that
failed). Search: the committed value and 10 mV below first; when they do not decide,
bisection by count between 0.30 V (must fail) and 1.08 V (must work).
sg13g2_LevelUp: tests/fixtures/kit_cells.json (bisection, once).

| cell | lowest working VDDL | deciding VDDL points |
| --- | --- | --- |
| lsup_cm_x1 | 0.80 V | 0.79x 0.80 |
| sg13g2_LevelUp | 0.98 V | 0.97x 0.98 |

## Monte-Carlo mismatch (slow corner, VDDL 0.90 V, VDDH 3 V)

The kit's mos_ss_mismatch sections, `.option seed=N` in the deck for seeds 1..50: each
sample is ONE instance of the cell (one drawn cell) on the pulse input (10 ps step), 5 fF load.
A sample fails when a pulse sample (10 of them, 4 ns after each input edge
and before the first) is not within 10 % of the rail the function X = A
gives, or a delay (first input rise, first input fall) is not measured. sg13g2_LevelUp's samples are
those of tests/fixtures/kit_cells.json (the same deck, measured once).
`python3 flow/report.py --mc 200 lsup_cm_x1` (make mc) writes 200 samples of both to build/mc/lsup_cm_x1.md.
The statistics are of the passing samples in the seed table below, which lists every seed;
tests/xcheck recomputes them from it and re-runs a fixed few of its seeds on its own decks.

| figure | lsup_cm_x1 | sg13g2_LevelUp |
| --- | --- | --- |
| samples (seeds 1..50) | 50 | 50 |
| functional failures | 0 | 50 |
| failing seeds | none | 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 |
| delay rise, mean of the passing samples | 1.904 ns | - |
| delay rise, standard deviation of the passing samples | 116.9 ps | - |
| delay rise, smallest of the passing samples | 1.63 ns | - |
| delay rise, largest of the passing samples | 2.173 ns | - |
| delay fall, mean of the passing samples | 1.894 ns | - |
| delay fall, standard deviation of the passing samples | 114 ps | - |
| delay fall, smallest of the passing samples | 1.674 ns | - |
| delay fall, largest of the passing samples | 2.177 ns | - |

| seed | lsup_cm_x1 delay rise | lsup_cm_x1 delay fall | lsup_cm_x1 result | sg13g2_LevelUp delay rise | sg13g2_LevelUp delay fall | sg13g2_LevelUp result |
| --- | --- | --- | --- | --- | --- | --- |
| 1 | 1.965 ns | 1.971 ns | pass | - | - | fail |
| 2 | 1.839 ns | 1.814 ns | pass | - | - | fail |
| 3 | 1.893 ns | 2.023 ns | pass | - | - | fail |
| 4 | 1.94 ns | 1.759 ns | pass | - | - | fail |
| 5 | 1.926 ns | 1.996 ns | pass | - | - | fail |
| 6 | 1.77 ns | 1.984 ns | pass | - | - | fail |
| 7 | 1.852 ns | 1.748 ns | pass | - | - | fail |
| 8 | 1.838 ns | 1.844 ns | pass | - | - | fail |
| 9 | 1.809 ns | 1.845 ns | pass | - | - | fail |
| 10 | 1.931 ns | 2.025 ns | pass | - | - | fail |
| 11 | 2.149 ns | 1.963 ns | pass | - | - | fail |
| 12 | 1.806 ns | 1.989 ns | pass | - | - | fail |
| 13 | 2.013 ns | 1.897 ns | pass | - | - | fail |
| 14 | 1.732 ns | 2.142 ns | pass | - | - | fail |
| 15 | 1.914 ns | 2.015 ns | pass | - | - | fail |
| 16 | 1.871 ns | 1.773 ns | pass | - | - | fail |
| 17 | 1.811 ns | 1.768 ns | pass | - | - | fail |
| 18 | 1.733 ns | 1.807 ns | pass | - | - | fail |
| 19 | 1.834 ns | 1.91 ns | pass | - | - | fail |
| 20 | 1.908 ns | 1.977 ns | pass | - | - | fail |
| 21 | 1.869 ns | 1.962 ns | pass | - | - | fail |
| 22 | 2.001 ns | 1.952 ns | pass | - | - | fail |
| 23 | 1.901 ns | 1.845 ns | pass | - | - | fail |
| 24 | 1.872 ns | 1.772 ns | pass | - | - | fail |
| 25 | 1.863 ns | 1.852 ns | pass | - | - | fail |
| 26 | 1.873 ns | 1.759 ns | pass | - | - | fail |
| 27 | 2.03 ns | 1.756 ns | pass | - | - | fail |
| 28 | 1.992 ns | 1.875 ns | pass | - | - | fail |
| 29 | 1.926 ns | 1.874 ns | pass | - | - | fail |
| 30 | 2.075 ns | 1.949 ns | pass | - | - | fail |
| 31 | 1.763 ns | 2.025 ns | pass | - | - | fail |
| 32 | 2.159 ns | 1.752 ns | pass | - | - | fail |
| 33 | 2.016 ns | 1.838 ns | pass | - | - | fail |
| 34 | 1.811 ns | 2.04 ns | pass | - | - | fail |
| 35 | 2.038 ns | 1.888 ns | pass | - | - | fail |
| 36 | 1.914 ns | 1.873 ns | pass | - | - | fail |
| 37 | 2.045 ns | 1.795 ns | pass | - | - | fail |
| 38 | 2.105 ns | 1.749 ns | pass | - | - | fail |
| 39 | 1.8 ns | 2.017 ns | pass | - | - | fail |
| 40 | 1.984 ns | 1.779 ns | pass | - | - | fail |
| 41 | 1.827 ns | 2.008 ns | pass | - | - | fail |
| 42 | 1.81 ns | 1.983 ns | pass | - | - | fail |
| 43 | 1.752 ns | 2.06 ns | pass | - | - | fail |
| 44 | 1.85 ns | 1.792 ns | pass | - | - | fail |
| 45 | 1.892 ns | 2.177 ns | pass | - | - | fail |
| 46 | 1.926 ns | 1.674 ns | pass | - | - | fail |
| 47 | 1.818 ns | 1.825 ns | pass | - | - | fail |
| 48 | 1.97 ns | 1.912 ns | pass | - | - | fail |
| 49 | 2.173 ns | 1.794 ns | pass | - | - | fail |
| 50 | 1.63 ns | 1.899 ns | pass | - | - | fail |

## Held input: VDDH current at the kit's process corners and over mismatch

A rises (or falls) once, the bench's 1 ns edge from the settled DC state of the level it
leaves (5 fF load, one instance), and is then held; the table gives the current drawn from VDDH
100 ms and 10 s after the edge starts, at each of the kit's
MOS sections (mos_tt, mos_ss, mos_ff, mos_sf, mos_fs of cornerMOSlv.lib and cornerMOShv.lib),
25 C, VDDL 1.2 V, VDDH 3.3 V (flow/bench.py hold_deck: Gear, abstol 1e-15 A, 1000 steps per run).
After 10 s the transient has settled: a node held by fA currents can take a second to reach
its DC state (the 100 ms value is on the way) and can stall short of it. A held current
above 1 nA counts as a static current path (a row of tests/unmet.tsv); below it the value is a
leakage level whose size, at such a node, depends on the solver's path (the same sample 1 pA at
its operating point, 100-200 pA in a transient), so tests/gates/hold.py compares only the
verdict of those samples. The static currents of the bench table above are the Liberty's
operating points at typ, slow and fast.

| kit corner (25 C, VDDL 1.2 V, VDDH 3.3 V) | A high, 100 ms | A high, 10 s | A low, 100 ms | A low, 10 s |
| --- | --- | --- | --- | --- |
| tt | 585.6 fA | 585.4 fA | 27.24 uA | 27.24 uA |
| ss | 101 fA | 100.3 fA | 20.46 uA | 20.46 uA |
| ff | 5.523 pA | 5.522 pA | 35.21 uA | 35.21 uA |
| sf | 1.058 pA | 1.058 pA | 23.96 uA | 23.96 uA |
| fs | 982.3 fA | 982.5 fA | 30.66 uA | 30.66 uA |

Mismatch: the kit's mos_tt_mismatch sections, seeds 1..40 (the draws of `.option seed=N`), each
sample one drawn cell, A held 10 s after the edge into each state (same seed: the same cell).
tests/gates/hold.py re-simulates every corner and the samples nearest 1 nA on its own decks.

| held VDDH current after 10 s, mismatch | A high | A low |
| --- | --- | --- |
| samples (seeds 1..40) | 40 | 40 |
| over 1 nA | 0 | 40 |
| seeds over 1 nA | none | 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 |
| largest | 1.023 pA | 29.53 uA |
| seed of the largest | 38 | 26 |

| mismatch seed | A high | A low |
| --- | --- | --- |
| 1 | 586.8 fA | 25.85 uA |
| 2 | 805.1 fA | 26.78 uA |
| 3 | 489 fA | 26.56 uA |
| 4 | 776.2 fA | 29.41 uA |
| 5 | 525.7 fA | 27.28 uA |
| 6 | 523.3 fA | 26.69 uA |
| 7 | 842.5 fA | 28.88 uA |
| 8 | 717.4 fA | 27.5 uA |
| 9 | 645.8 fA | 28.61 uA |
| 10 | 504.4 fA | 25.89 uA |
| 11 | 573.8 fA | 26.1 uA |
| 12 | 608.9 fA | 25.67 uA |
| 13 | 576.9 fA | 27.07 uA |
| 14 | 486 fA | 26.36 uA |
| 15 | 483.5 fA | 26.7 uA |
| 16 | 780.2 fA | 27.91 uA |
| 17 | 784 fA | 29.12 uA |
| 18 | 718 fA | 28.19 uA |
| 19 | 626.3 fA | 26.9 uA |
| 20 | 526.9 fA | 27.35 uA |
| 21 | 486.8 fA | 27.3 uA |
| 22 | 536.4 fA | 26.89 uA |
| 23 | 612 fA | 27.52 uA |
| 24 | 749.6 fA | 28.39 uA |
| 25 | 634.6 fA | 28.04 uA |
| 26 | 860.9 fA | 29.53 uA |
| 27 | 810.2 fA | 28.85 uA |
| 28 | 604.9 fA | 27.92 uA |
| 29 | 642.6 fA | 26.79 uA |
| 30 | 570.5 fA | 26.39 uA |
| 31 | 551 fA | 25.69 uA |
| 32 | 957.5 fA | 28.05 uA |
| 33 | 643.7 fA | 28.06 uA |
| 34 | 496.5 fA | 26.45 uA |
| 35 | 638.3 fA | 26.54 uA |
| 36 | 652.2 fA | 27.41 uA |
| 37 | 752.9 fA | 28.07 uA |
| 38 | 1.023 pA | 27.52 uA |
| 39 | 545.3 fA | 26.44 uA |
| 40 | 793.9 fA | 27.77 uA |

## Energy per cycle: estimates from the extracted capacitances (context only)

Never a pass mark. Formulas from F7 (../shared/docs/003_*.txt), as flow/estimate.py applies them:
- alpha C V^2 f: every node that swings (more than 10% of the lower supply between the
  operating points with the input low and high) charges once per input cycle (alpha = 1 per cycle),
  from the supply nearest its high level; a capacitor C from it to a node o draws C (dV - dV_o) V_s
  on its rising edge. E = sum over nodes, P = E f. Capacitors: build/pex/lsup_cm_x1.spice plus the 5 fF load;
  device (gate, junction) capacitances are inside the models and not counted.
- short-circuit: F7's Imean = 2 (2/T) int beta/2 (Vin - VT)^2 dt over a linear edge gives
  P_sc = beta/12 (V - 2 VT)^3 t_rf / T, so E_sc = beta/12 (V - 2 VT)^3 t_rf per cycle, for each complementary
  pair (beta the smaller device's, VT the mean of VTn and |VTp|, both fitted to the square law at
  |Vgs| = 3V/8 and V/2; t_rf = the bench's 1 ns input ramp). Ratioed stages (the mirror) have
  no F7 formula: their crowbar charge is in the gap to the simulated energy.

| figure | typ | slow | fast |
| --- | --- | --- | --- |
| alpha C V^2 (extracted C + load), from VDDL, per cycle | 1.891 fJ | 1.529 fJ | 2.29 fJ |
| alpha C V^2 (extracted C + load), from VDDH, per cycle | 85.01 fJ | 69.71 fJ | 101.6 fJ |
| short-circuit (F7, pairs), from VDDL, per cycle | 4.927 fJ | 2.02 fJ | 13.68 fJ |
| short-circuit (F7, pairs), from VDDH, per cycle | 87.23 fJ | 34.88 fJ | 219 fJ |
| estimate total, from VDDL, per cycle | 6.818 fJ | 3.549 fJ | 15.97 fJ |
| simulated (bench), from VDDL, full cycle | 8.098 fJ | 5.167 fJ | 16.77 fJ |
| estimate total, from VDDH, per cycle | 172.2 fJ | 104.6 fJ | 320.6 fJ |
| simulated (bench), from VDDH, full cycle | 192.8 fJ | 166.3 fJ | 240.3 fJ |

Nodes and pairs at typ:

| node | capacitance | level, input low | input high | charged from |
| --- | --- | --- | --- | --- |
| AN | 1.008 fF | 1.2 V | 55.51 nV | VDDL |
| NET | 1.208 fF | 1.527 V | 3.259 V | VDDH |
| OUTB | 1.366 fF | 3.3 V | 2.053 nV | VDDH |
| X | 5.373 fF | 699.4 pV | 3.3 V | VDDH |

| pair (gate -> output) | supply | beta | VT |
| --- | --- | --- | --- |
| A -> AN | VDDL | 488.9 uA/V2 | 352.7 mV |
| OUTB -> X | VDDH | 77.46 uA/V2 | 459 mV |

Worse than sg13g2_LevelUp by more than the measurement tolerance (also rows of tests/unmet.tsv):
held current from VDDH, A low, 10 s after the edge (ff), held current from VDDH, A low, 10 s after the edge (fs), held current from VDDH, A low, 10 s after the edge (sf), held current from VDDH, A low, 10 s after the edge (ss), held current from VDDH, A low, 10 s after the edge (tt), held current from VDDH, A low, 10 s after the edge, mismatch samples over 1 nA (tt), static current from VDDH, A high (fast), static current from VDDH, A high (slow), static current from VDDH, A low (fast), static current from VDDH, A low (slow), static current from VDDH, A low (typ).

Reference document, for context only (never a pass mark): LC.FIG3 (0.35 um process, the deck's sources VVDDH 3.3v, VVDDL 1.8v, VGND 0v, no load, the whole deck's average power): tr 241.6 ps, tf 393.8 ps, average power 203.3 uW, times the pulse period 10 ns: 2.033 pJ per cycle.
