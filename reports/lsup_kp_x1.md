# lsup_kp_x1 vs the kit's sg13g2_LevelUp

1.2 V -> 3.3 V current-mirror up-shifter with output feedback PMOS, mirror-disable PMOS and keeper (no static mirror current).
Written by the build (`make report`: flow/report.py into build/reports/, published here by `make`);
tests/gates/sim.py fails when any table of this file, reports/README.md or the lsup_kp_x1 rows of
tests/unmet.tsv disagree with the build's, and when lsup_kp_x1's figures disagree with the committed
Liberty at the bench point (0.6 ns, 0.005 pF); tests/gates/xcheck.py and
tests/gates/xcheck_report.py re-simulate lsup_kp_x1's bench figures, its lowest VDDL, a fixed few
Monte-Carlo seeds and the estimates on their own decks and recompute the Monte-Carlo statistics;
every figure of sg13g2_LevelUp this file takes from tests/fixtures/kit_cells.json is re-simulated by
tests/gates/xcheck_report.py's own decks, and a fixed sample of it by the flow's bench (report_kit);
tests/gates/hold.py and tests/gates/tail.py re-simulate the held currents and the energy after the window.

Bench, the same definition for both cells: the input from an ideal source with the
reference documents' 1 ns edge (0.6 ns 20-80 %), starting from the settled DC state of the
level it leaves; load 5 fF to ground at the output. lsup_kp_x1: its Liberty (flow/char.py on its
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
(lsup_kp_x1 20.160 x 4.390 um, sg13g2_LevelUp 4.750 x 20.040 um).

| figure | lsup_kp_x1 typ | sg13g2_LevelUp typ | lsup_kp_x1 slow | sg13g2_LevelUp slow | lsup_kp_x1 fast | sg13g2_LevelUp fast |
| --- | --- | --- | --- | --- | --- | --- |
| area (layout bounding box, all layers) | 88.502 um2 | 95.190 um2 | 88.502 um2 | 95.190 um2 | 88.502 um2 | 95.190 um2 |
| delay rise (A 50 % VDDL -> X 50 % VDDH) | 908.4 ps | 846.6 ps | 1.397 ns | 1.597 ns | 576.1 ps | 579.7 ps |
| delay fall (A 50 % VDDL -> X 50 % VDDH) | 661.4 ps | 682.4 ps | 1.162 ns | 1.317 ns | 422.6 ps | 444.5 ps |
| energy from VDDL, A rising | -1.655 fJ | 2.532 fJ | -1.738 fJ | -1.167 fJ | 699.5 aJ | 19.79 fJ |
| energy from VDDL, A falling | 16.31 fJ | 33.63 fJ | 12.17 fJ | 22.07 fJ | 23.85 fJ | 60.97 fJ |
| energy from VDDL, full cycle | 14.65 fJ | 36.17 fJ | 10.43 fJ | 20.9 fJ | 24.55 fJ | 80.76 fJ |
| energy from VDDH, A rising | 291.3 fJ | 414.6 fJ | 233.7 fJ | 402 fJ | 358.7 fJ | 485.2 fJ |
| energy from VDDH, A falling | 250.4 fJ | 344.3 fJ | 218.4 fJ | 287.6 fJ | 303.8 fJ | 450.8 fJ |
| energy from VDDH, full cycle | 541.8 fJ | 758.9 fJ | 452.1 fJ | 689.6 fJ | 662.4 fJ | 936 fJ |
| static current from VDDL, A high | 39.87 pA | 154.3 pA | 374.3 pA | 1.761 nA | 20.2 pA | 62.56 pA |
| static current from VDDL, A low | 28.37 pA | 169.7 pA | 101.1 pA | 713.1 pA | 48.32 pA | 260.8 pA |
| static current from VDDH, A high | 676.1 fA | 575.3 fA | 47.35 pA | 41.23 pA | 2.779 pA | 564.7 fA |
| static current from VDDH, A low | 1.532 pA | 1.188 pA | 123.5 pA | 91.76 pA | 6.743 pA | 7.414 pA |

## Energy after the window

What each edge of lsup_kp_x1 still draws after the 20 ns of the energy figures above: the bench's
settled edges (same edge, load and corners) run on to 100 us after the edge starts (flow/bench.py
deck(tail_ns=...): Gear, chgtol 1e-20, abstol 1e-15 A, 1000 steps), and each supply's energy
from the window's end to 100 us, and over its last decade (10 us to 100 us), less the settled static
current of the state reached, as in the window figure. The window figure plus the first is the
energy of an edge followed by 100 us of rest; the last decade is what a 1/t tail still adds per decade
at 100 us (near zero: settled). Not run for sg13g2_LevelUp. tests/gates/tail.py re-simulates every
figure on its own deck.

| energy after the window | typ | slow | fast |
| --- | --- | --- | --- |
| energy from VDDL, A rising, 20 ns to 100 us | -20.85 aJ | -24.03 aJ | -17.5 aJ |
| energy from VDDL, A rising, 10 us to 100 us | -5.066 aJ | -4.16 aJ | -4.211 aJ |
| energy from VDDL, A falling, 20 ns to 100 us | 0.0004676 aJ | -0.0003913 aJ | -0.0007209 aJ |
| energy from VDDL, A falling, 10 us to 100 us | 0.0004284 aJ | -0.0003264 aJ | -0.0006521 aJ |
| energy from VDDH, A rising, 20 ns to 100 us | 1.435 fJ | 1.006 fJ | 1.205 fJ |
| energy from VDDH, A rising, 10 us to 100 us | 340.9 aJ | -194.4 aJ | 290.2 aJ |
| energy from VDDH, A falling, 20 ns to 100 us | 0.12 aJ | 0.1158 aJ | -0.08573 aJ |
| energy from VDDH, A falling, 10 us to 100 us | 0.1088 aJ | 0.0913 aJ | -0.07819 aJ |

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
| lsup_kp_x1 | 0.88 V | 0.87x 0.88 |
| sg13g2_LevelUp | 0.98 V | 0.97x 0.98 |

## Monte-Carlo mismatch (slow corner, VDDL 0.90 V, VDDH 3 V)

The kit's mos_ss_mismatch sections, `.option seed=N` in the deck for seeds 1..50: each
sample is ONE instance of the cell (one drawn cell) on the pulse input (10 ps step), 5 fF load.
A sample fails when a pulse sample (10 of them, 4 ns after each input edge
and before the first) is not within 10 % of the rail the function X = A
gives, or a delay (first input rise, first input fall) is not measured. sg13g2_LevelUp's samples are
those of tests/fixtures/kit_cells.json (the same deck, measured once).
`python3 flow/report.py --mc 200 lsup_kp_x1` (make mc) writes 200 samples of both to build/mc/lsup_kp_x1.md.
The statistics are of the passing samples in the seed table below, which lists every seed;
tests/xcheck recomputes them from it and re-runs a fixed few of its seeds on its own decks.

| figure | lsup_kp_x1 | sg13g2_LevelUp |
| --- | --- | --- |
| samples (seeds 1..50) | 50 | 50 |
| functional failures | 0 | 50 |
| failing seeds | none | 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 |
| delay rise, mean of the passing samples | 1.695 ns | - |
| delay rise, standard deviation of the passing samples | 21.75 ps | - |
| delay rise, smallest of the passing samples | 1.648 ns | - |
| delay rise, largest of the passing samples | 1.735 ns | - |
| delay fall, mean of the passing samples | 2.793 ns | - |
| delay fall, standard deviation of the passing samples | 133.9 ps | - |
| delay fall, smallest of the passing samples | 2.471 ns | - |
| delay fall, largest of the passing samples | 3.059 ns | - |

| seed | lsup_kp_x1 delay rise | lsup_kp_x1 delay fall | lsup_kp_x1 result | sg13g2_LevelUp delay rise | sg13g2_LevelUp delay fall | sg13g2_LevelUp result |
| --- | --- | --- | --- | --- | --- | --- |
| 1 | 1.674 ns | 2.855 ns | pass | - | - | fail |
| 2 | 1.687 ns | 2.873 ns | pass | - | - | fail |
| 3 | 1.693 ns | 2.945 ns | pass | - | - | fail |
| 4 | 1.676 ns | 2.806 ns | pass | - | - | fail |
| 5 | 1.727 ns | 2.808 ns | pass | - | - | fail |
| 6 | 1.7 ns | 2.771 ns | pass | - | - | fail |
| 7 | 1.7 ns | 2.827 ns | pass | - | - | fail |
| 8 | 1.733 ns | 2.725 ns | pass | - | - | fail |
| 9 | 1.72 ns | 2.695 ns | pass | - | - | fail |
| 10 | 1.66 ns | 2.995 ns | pass | - | - | fail |
| 11 | 1.729 ns | 2.66 ns | pass | - | - | fail |
| 12 | 1.661 ns | 2.742 ns | pass | - | - | fail |
| 13 | 1.721 ns | 2.927 ns | pass | - | - | fail |
| 14 | 1.673 ns | 3.044 ns | pass | - | - | fail |
| 15 | 1.709 ns | 2.825 ns | pass | - | - | fail |
| 16 | 1.694 ns | 2.573 ns | pass | - | - | fail |
| 17 | 1.681 ns | 2.936 ns | pass | - | - | fail |
| 18 | 1.691 ns | 2.737 ns | pass | - | - | fail |
| 19 | 1.648 ns | 2.737 ns | pass | - | - | fail |
| 20 | 1.709 ns | 2.965 ns | pass | - | - | fail |
| 21 | 1.669 ns | 3.038 ns | pass | - | - | fail |
| 22 | 1.717 ns | 2.718 ns | pass | - | - | fail |
| 23 | 1.697 ns | 2.643 ns | pass | - | - | fail |
| 24 | 1.683 ns | 2.659 ns | pass | - | - | fail |
| 25 | 1.695 ns | 2.72 ns | pass | - | - | fail |
| 26 | 1.735 ns | 2.703 ns | pass | - | - | fail |
| 27 | 1.696 ns | 2.713 ns | pass | - | - | fail |
| 28 | 1.733 ns | 2.721 ns | pass | - | - | fail |
| 29 | 1.704 ns | 2.695 ns | pass | - | - | fail |
| 30 | 1.704 ns | 2.832 ns | pass | - | - | fail |
| 31 | 1.673 ns | 2.796 ns | pass | - | - | fail |
| 32 | 1.698 ns | 2.471 ns | pass | - | - | fail |
| 33 | 1.689 ns | 2.726 ns | pass | - | - | fail |
| 34 | 1.719 ns | 2.951 ns | pass | - | - | fail |
| 35 | 1.687 ns | 2.549 ns | pass | - | - | fail |
| 36 | 1.697 ns | 2.822 ns | pass | - | - | fail |
| 37 | 1.725 ns | 2.562 ns | pass | - | - | fail |
| 38 | 1.718 ns | 2.606 ns | pass | - | - | fail |
| 39 | 1.696 ns | 2.882 ns | pass | - | - | fail |
| 40 | 1.708 ns | 2.938 ns | pass | - | - | fail |
| 41 | 1.719 ns | 2.936 ns | pass | - | - | fail |
| 42 | 1.664 ns | 2.742 ns | pass | - | - | fail |
| 43 | 1.687 ns | 2.93 ns | pass | - | - | fail |
| 44 | 1.697 ns | 2.813 ns | pass | - | - | fail |
| 45 | 1.699 ns | 3.059 ns | pass | - | - | fail |
| 46 | 1.665 ns | 2.736 ns | pass | - | - | fail |
| 47 | 1.671 ns | 2.766 ns | pass | - | - | fail |
| 48 | 1.697 ns | 2.865 ns | pass | - | - | fail |
| 49 | 1.681 ns | 2.862 ns | pass | - | - | fail |
| 50 | 1.663 ns | 2.754 ns | pass | - | - | fail |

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
| tt | 676.1 fA | 676.2 fA | 1.532 pA | 1.532 pA |
| ss | 90.43 fA | 90.63 fA | 198.3 fA | 198.3 fA |
| ff | 6.856 pA | 6.856 pA | 15.74 pA | 15.74 pA |
| sf | 1.428 pA | 1.428 pA | 3.74 pA | 3.74 pA |
| fs | 893.7 fA | 893.6 fA | 1.54 pA | 1.54 pA |

Mismatch: the kit's mos_tt_mismatch sections, seeds 1..40 (the draws of `.option seed=N`), each
sample one drawn cell, A held 10 s after the edge into each state (same seed: the same cell).
tests/gates/hold.py re-simulates every corner and the samples nearest 1 nA on its own decks.

| held VDDH current after 10 s, mismatch | A high | A low |
| --- | --- | --- |
| samples (seeds 1..40) | 40 | 40 |
| over 1 nA | 0 | 0 |
| seeds over 1 nA | none | none |
| largest | 777.9 fA | 1.827 pA |
| seed of the largest | 16 | 19 |

| mismatch seed | A high | A low |
| --- | --- | --- |
| 1 | 711.1 fA | 1.606 pA |
| 2 | 649.9 fA | 1.572 pA |
| 3 | 662.5 fA | 1.507 pA |
| 4 | 686.4 fA | 1.544 pA |
| 5 | 646.5 fA | 1.476 pA |
| 6 | 713.5 fA | 1.564 pA |
| 7 | 719.3 fA | 1.517 pA |
| 8 | 662.2 fA | 1.419 pA |
| 9 | 704.5 fA | 1.449 pA |
| 10 | 675.1 fA | 1.651 pA |
| 11 | 698.2 fA | 1.401 pA |
| 12 | 708.2 fA | 1.682 pA |
| 13 | 617.6 fA | 1.504 pA |
| 14 | 645.1 fA | 1.664 pA |
| 15 | 711.9 fA | 1.485 pA |
| 16 | 777.9 fA | 1.6 pA |
| 17 | 700.2 fA | 1.668 pA |
| 18 | 687.6 fA | 1.5 pA |
| 19 | 744.9 fA | 1.827 pA |
| 20 | 676.6 fA | 1.523 pA |
| 21 | 622 fA | 1.628 pA |
| 22 | 684.4 fA | 1.461 pA |
| 23 | 704.4 fA | 1.508 pA |
| 24 | 720.2 fA | 1.614 pA |
| 25 | 695.4 fA | 1.583 pA |
| 26 | 691.4 fA | 1.441 pA |
| 27 | 717.2 fA | 1.493 pA |
| 28 | 670.7 fA | 1.42 pA |
| 29 | 693.4 fA | 1.487 pA |
| 30 | 678.3 fA | 1.538 pA |
| 31 | 667.2 fA | 1.657 pA |
| 32 | 767.9 fA | 1.533 pA |
| 33 | 671.9 fA | 1.556 pA |
| 34 | 601.1 fA | 1.515 pA |
| 35 | 733.8 fA | 1.547 pA |
| 36 | 658.9 fA | 1.553 pA |
| 37 | 754 fA | 1.44 pA |
| 38 | 714.3 fA | 1.493 pA |
| 39 | 701.7 fA | 1.562 pA |
| 40 | 661.2 fA | 1.481 pA |

## Energy per cycle: estimates from the extracted capacitances (context only)

Never a pass mark. Formulas from F7 (../shared/docs/003_*.txt), as flow/estimate.py applies them:
- alpha C V^2 f: every node that swings (more than 10% of the lower supply between the
  operating points with the input low and high) charges once per input cycle (alpha = 1 per cycle),
  from the supply nearest its high level; a capacitor C from it to a node o draws C (dV - dV_o) V_s
  on its rising edge. E = sum over nodes, P = E f. Capacitors: build/pex/lsup_kp_x1.spice plus the 5 fF load;
  device (gate, junction) capacitances are inside the models and not counted.
- short-circuit: F7's Imean = 2 (2/T) int beta/2 (Vin - VT)^2 dt over a linear edge gives
  P_sc = beta/12 (V - 2 VT)^3 t_rf / T, so E_sc = beta/12 (V - 2 VT)^3 t_rf per cycle, for each complementary
  pair (beta the smaller device's, VT the mean of VTn and |VTp|, both fitted to the square law at
  |Vgs| = 3V/8 and V/2; t_rf = the bench's 1 ns input ramp). Ratioed stages (the mirror) have
  no F7 formula: their crowbar charge is in the gap to the simulated energy.

| figure | typ | slow | fast |
| --- | --- | --- | --- |
| alpha C V^2 (extracted C + load), from VDDL, per cycle | 2.671 fJ | 2.169 fJ | 3.225 fJ |
| alpha C V^2 (extracted C + load), from VDDH, per cycle | 158.8 fJ | 131.3 fJ | 189 fJ |
| short-circuit (F7, pairs), from VDDL, per cycle | 4.927 fJ | 2.02 fJ | 13.68 fJ |
| short-circuit (F7, pairs), from VDDH, per cycle | 135.6 fJ | 54.35 fJ | 339.8 fJ |
| estimate total, from VDDL, per cycle | 7.598 fJ | 4.189 fJ | 16.91 fJ |
| simulated (bench), from VDDL, full cycle | 14.65 fJ | 10.43 fJ | 24.55 fJ |
| estimate total, from VDDH, per cycle | 294.4 fJ | 185.7 fJ | 528.8 fJ |
| simulated (bench), from VDDH, full cycle | 541.8 fJ | 452.1 fJ | 662.4 fJ |

Nodes and pairs at typ:

| node | capacitance | level, input low | input high | charged from |
| --- | --- | --- | --- | --- |
| AN | 1.105 fF | 1.2 V | 55.51 nV | VDDL |
| NB | 1.928 fF | 3.3 V | 286.4 pV | VDDH |
| NG | 2.337 fF | 3.3 V | 3.273 V | does not swing |
| NI | 1.489 fF | 3.3 V | 358.5 pV | VDDH |
| NM | 4.418 fF | 1.651 nV | 3.3 V | VDDH |
| X | 7.593 fF | 716.6 pV | 3.3 V | VDDH |

| pair (gate -> output) | supply | beta | VT |
| --- | --- | --- | --- |
| A -> AN | VDDL | 488.9 uA/V2 | 352.7 mV |
| NI -> X | VDDH | 80.33 uA/V2 | 459.5 mV |
| NM -> NI | VDDH | 40.17 uA/V2 | 459.5 mV |

Worse than sg13g2_LevelUp by more than the measurement tolerance (also rows of tests/unmet.tsv):
delay rise (A 50 % VDDL -> X 50 % VDDH) (typ), static current from VDDH, A high (fast), static current from VDDH, A high (slow), static current from VDDH, A high (typ), static current from VDDH, A low (slow), static current from VDDH, A low (typ).

Reference document, for context only (never a pass mark): LC.FIG7 (0.35 um process, the deck's sources V1 1.8V, V2 3.3V, VGND 0V, no load, the whole deck's average power): average power 90.65 uW, times the pulse period 10 ns: 906.5 fJ per cycle.
