# lsup_fb_x1 vs the kit's sg13g2_LevelUp

1.2 V -> 3.3 V current-mirror up-shifter with feedback PMOS cutting the diode branch once X has switched (input inverter on VDDL).
Written by the build (`make report`: flow/report.py into build/reports/, published here by `make`);
tests/gates/sim.py fails when any table of this file, reports/README.md or the lsup_fb_x1 rows of
tests/unmet.tsv disagree with the build's, and when lsup_fb_x1's figures disagree with the committed
Liberty at the bench point (0.6 ns, 0.005 pF); tests/gates/xcheck.py and
tests/gates/xcheck_report.py re-simulate lsup_fb_x1's bench figures, its lowest VDDL, a fixed few
Monte-Carlo seeds and the estimates on their own decks and recompute the Monte-Carlo statistics;
every figure of sg13g2_LevelUp this file takes from tests/fixtures/kit_cells.json is re-simulated by
tests/gates/xcheck_report.py's own decks, and a fixed sample of it by the flow's bench (report_kit);
tests/gates/hold.py and tests/gates/tail.py re-simulate the held currents and the energy after the window.

Bench, the same definition for both cells: the input from an ideal source with the
reference documents' 1 ns edge (0.6 ns 20-80 %), starting from the settled DC state of the
level it leaves; load 5 fF to ground at the output. lsup_fb_x1: its Liberty (flow/char.py on its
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
(lsup_fb_x1 12.000 x 4.390 um, sg13g2_LevelUp 4.750 x 20.040 um).

| figure | lsup_fb_x1 typ | sg13g2_LevelUp typ | lsup_fb_x1 slow | sg13g2_LevelUp slow | lsup_fb_x1 fast | sg13g2_LevelUp fast |
| --- | --- | --- | --- | --- | --- | --- |
| area (layout bounding box, all layers) | 52.680 um2 | 95.190 um2 | 52.680 um2 | 95.190 um2 | 52.680 um2 | 95.190 um2 |
| delay rise (A 50 % VDDL -> X 50 % VDDH) | 988.5 ps | 846.6 ps | 1.551 ns | 1.597 ns | 624.3 ps | 579.7 ps |
| delay fall (A 50 % VDDL -> X 50 % VDDH) | 730.5 ps | 682.4 ps | 1.33 ns | 1.317 ns | 448.1 ps | 444.5 ps |
| energy from VDDL, A rising | -220.4 aJ | 2.532 fJ | -657.1 aJ | -1.167 fJ | 2.776 fJ | 19.79 fJ |
| energy from VDDL, A falling | 12 fJ | 33.63 fJ | 8.912 fJ | 22.07 fJ | 18.24 fJ | 60.97 fJ |
| energy from VDDL, full cycle | 11.78 fJ | 36.17 fJ | 8.255 fJ | 20.9 fJ | 21.02 fJ | 80.76 fJ |
| energy from VDDH, A rising | 157.3 fJ | 414.6 fJ | 127.6 fJ | 402 fJ | 191.3 fJ | 485.2 fJ |
| energy from VDDH, A falling | 146.6 fJ | 344.3 fJ | 120.3 fJ | 287.6 fJ | 184.1 fJ | 450.8 fJ |
| energy from VDDH, full cycle | 304 fJ | 758.9 fJ | 247.9 fJ | 689.6 fJ | 375.4 fJ | 936 fJ |
| static current from VDDL, A high | 39.87 pA | 154.3 pA | 374.3 pA | 1.761 nA | 20.2 pA | 62.56 pA |
| static current from VDDL, A low | 28.37 pA | 169.7 pA | 101.1 pA | 713.1 pA | 48.32 pA | 260.8 pA |
| static current from VDDH, A high | 437.9 fA | 575.3 fA | 28.61 pA | 41.23 pA | 1.42 pA | 564.7 fA |
| static current from VDDH, A low | 924.2 fA | 1.188 pA | 55.63 pA | 91.76 pA | 1.694 pA | 7.414 pA |

## Energy after the window

What each edge of lsup_fb_x1 still draws after the 20 ns of the energy figures above: the bench's
settled edges (same edge, load and corners) run on to 100 us after the edge starts (flow/bench.py
deck(tail_ns=...): Gear, chgtol 1e-20, abstol 1e-15 A, 1000 steps), and each supply's energy
from the window's end to 100 us, and over its last decade (10 us to 100 us), less the settled static
current of the state reached, as in the window figure. The window figure plus the first is the
energy of an edge followed by 100 us of rest; the last decade is what a 1/t tail still adds per decade
at 100 us (near zero: settled). Not run for sg13g2_LevelUp. tests/gates/tail.py re-simulates every
figure on its own deck.

| energy after the window | typ | slow | fast |
| --- | --- | --- | --- |
| energy from VDDL, A rising, 20 ns to 100 us | -1.79 aJ | -1.776 aJ | -1.504 aJ |
| energy from VDDL, A rising, 10 us to 100 us | -0.4599 aJ | -0.1195 aJ | -0.3822 aJ |
| energy from VDDL, A falling, 20 ns to 100 us | -24.11 aJ | -26.65 aJ | -20.1 aJ |
| energy from VDDL, A falling, 10 us to 100 us | -6.085 aJ | -4.307 aJ | -5.081 aJ |
| energy from VDDH, A rising, 20 ns to 100 us | 282.2 aJ | -300 aJ | 274.1 aJ |
| energy from VDDH, A rising, 10 us to 100 us | 44.85 aJ | -404.7 aJ | 71.91 aJ |
| energy from VDDH, A falling, 20 ns to 100 us | 39.61 fJ | 27.92 fJ | 68.9 fJ |
| energy from VDDH, A falling, 10 us to 100 us | 9.068 fJ | 3.712 fJ | 16.87 fJ |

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
| lsup_fb_x1 | 0.99 V | 0.98x 0.99 |
| sg13g2_LevelUp | 0.98 V | 0.97x 0.98 |

## Monte-Carlo mismatch (slow corner, VDDL 0.90 V, VDDH 3 V)

The kit's mos_ss_mismatch sections, `.option seed=N` in the deck for seeds 1..50: each
sample is ONE instance of the cell (one drawn cell) on the pulse input (10 ps step), 5 fF load.
A sample fails when a pulse sample (10 of them, 4 ns after each input edge
and before the first) is not within 10 % of the rail the function X = A
gives, or a delay (first input rise, first input fall) is not measured. sg13g2_LevelUp's samples are
those of tests/fixtures/kit_cells.json (the same deck, measured once).
`python3 flow/report.py --mc 200 lsup_fb_x1` (make mc) writes 200 samples of both to build/mc/lsup_fb_x1.md.
The statistics are of the passing samples in the seed table below, which lists every seed;
tests/xcheck recomputes them from it and re-runs a fixed few of its seeds on its own decks.

| figure | lsup_fb_x1 | sg13g2_LevelUp |
| --- | --- | --- |
| samples (seeds 1..50) | 50 | 50 |
| functional failures | 50 | 50 |
| failing seeds | 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 | 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 |
| delay rise, mean of the passing samples | - | - |
| delay rise, standard deviation of the passing samples | - | - |
| delay rise, smallest of the passing samples | - | - |
| delay rise, largest of the passing samples | - | - |
| delay fall, mean of the passing samples | - | - |
| delay fall, standard deviation of the passing samples | - | - |
| delay fall, smallest of the passing samples | - | - |
| delay fall, largest of the passing samples | - | - |

| seed | lsup_fb_x1 delay rise | lsup_fb_x1 delay fall | lsup_fb_x1 result | sg13g2_LevelUp delay rise | sg13g2_LevelUp delay fall | sg13g2_LevelUp result |
| --- | --- | --- | --- | --- | --- | --- |
| 1 | 1.937 ns | 2.36 ns | fail | - | - | fail |
| 2 | 1.896 ns | 2.343 ns | fail | - | - | fail |
| 3 | 1.924 ns | 2.667 ns | fail | - | - | fail |
| 4 | 1.792 ns | 2.498 ns | fail | - | - | fail |
| 5 | 1.884 ns | 2.655 ns | fail | - | - | fail |
| 6 | 1.923 ns | 2.441 ns | fail | - | - | fail |
| 7 | 1.821 ns | 2.533 ns | fail | - | - | fail |
| 8 | 1.895 ns | 2.669 ns | fail | - | - | fail |
| 9 | 1.83 ns | 2.861 ns | fail | - | - | fail |
| 10 | 1.891 ns | 2.38 ns | fail | - | - | fail |
| 11 | 1.92 ns | 2.972 ns | fail | - | - | fail |
| 12 | 1.97 ns | 2.747 ns | fail | - | - | fail |
| 13 | 1.906 ns | 2.24 ns | fail | - | - | fail |
| 14 | 1.915 ns | 2.597 ns | fail | - | - | fail |
| 15 | 1.909 ns | 2.377 ns | fail | - | - | fail |
| 16 | 1.864 ns | 2.296 ns | fail | - | - | fail |
| 17 | 1.788 ns | 2.571 ns | fail | - | - | fail |
| 18 | 1.858 ns | 2.32 ns | fail | - | - | fail |
| 19 | 1.903 ns | 2.367 ns | fail | - | - | fail |
| 20 | 1.88 ns | 2.71 ns | fail | - | - | fail |
| 21 | 1.897 ns | 2.471 ns | fail | - | - | fail |
| 22 | 1.893 ns | 2.74 ns | fail | - | - | fail |
| 23 | 1.884 ns | 2.25 ns | fail | - | - | fail |
| 24 | 1.87 ns | 2.178 ns | fail | - | - | fail |
| 25 | 1.861 ns | 2.621 ns | fail | - | - | fail |
| 26 | 1.848 ns | 2.495 ns | fail | - | - | fail |
| 27 | 1.815 ns | 2.543 ns | fail | - | - | fail |
| 28 | 1.839 ns | 2.603 ns | fail | - | - | fail |
| 29 | 1.899 ns | 2.496 ns | fail | - | - | fail |
| 30 | 1.898 ns | 2.764 ns | fail | - | - | fail |
| 31 | 1.985 ns | 2.102 ns | fail | - | - | fail |
| 32 | 1.798 ns | 2.645 ns | fail | - | - | fail |
| 33 | 1.85 ns | 2.634 ns | fail | - | - | fail |
| 34 | 1.948 ns | 2.459 ns | fail | - | - | fail |
| 35 | 1.907 ns | 2.442 ns | fail | - | - | fail |
| 36 | 1.896 ns | 2.785 ns | fail | - | - | fail |
| 37 | 1.835 ns | 2.645 ns | fail | - | - | fail |
| 38 | 1.873 ns | 2.627 ns | fail | - | - | fail |
| 39 | 1.938 ns | 2.662 ns | fail | - | - | fail |
| 40 | 1.856 ns | 2.363 ns | fail | - | - | fail |
| 41 | 1.898 ns | 2.552 ns | fail | - | - | fail |
| 42 | 1.955 ns | 2.112 ns | fail | - | - | fail |
| 43 | 1.933 ns | 2.446 ns | fail | - | - | fail |
| 44 | 1.848 ns | 2.479 ns | fail | - | - | fail |
| 45 | 2.016 ns | 2.711 ns | fail | - | - | fail |
| 46 | 1.788 ns | 2.44 ns | fail | - | - | fail |
| 47 | 1.827 ns | 2.85 ns | fail | - | - | fail |
| 48 | 1.868 ns | 2.332 ns | fail | - | - | fail |
| 49 | 1.797 ns | 2.454 ns | fail | - | - | fail |
| 50 | 1.911 ns | 2.072 ns | fail | - | - | fail |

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
| tt | 437.3 fA | 437.8 fA | 924.3 fA | 923.9 fA |
| ss | 71.56 fA | 80.96 fA | 132.6 fA | 132.6 fA |
| ff | 7.045 pA | 7.047 pA | 9.57 pA | 9.57 pA |
| sf | 813.8 fA | 813.8 fA | 1.199 pA | 1.199 pA |
| fs | 9.635 uA | 25.38 uA | 1.668 pA | 1.668 pA |

Mismatch: the kit's mos_tt_mismatch sections, seeds 1..40 (the draws of `.option seed=N`), each
sample one drawn cell, A held 10 s after the edge into each state (same seed: the same cell).
tests/gates/hold.py re-simulates every corner and the samples nearest 1 nA on its own decks.

| held VDDH current after 10 s, mismatch | A high | A low |
| --- | --- | --- |
| samples (seeds 1..40) | 40 | 40 |
| over 1 nA | 3 | 0 |
| seeds over 1 nA | 23 24 31 | none |
| largest | 1.489 uA | 2.53 pA |
| seed of the largest | 24 | 32 |

| mismatch seed | A high | A low |
| --- | --- | --- |
| 1 | 521.8 fA | 916.1 fA |
| 2 | 928.8 fA | 969.4 fA |
| 3 | 354.7 fA | 836.3 fA |
| 4 | 427.3 fA | 1.674 pA |
| 5 | 386.3 fA | 1.027 pA |
| 6 | 504.1 fA | 797.5 fA |
| 7 | 353.9 fA | 1.505 pA |
| 8 | 323.9 fA | 816.9 fA |
| 9 | 271 fA | 1.153 pA |
| 10 | 372.9 fA | 1.1 pA |
| 11 | 326 fA | 1.065 pA |
| 12 | 389.9 fA | 659.8 fA |
| 13 | 801.5 pA | 1.071 pA |
| 14 | 334.8 fA | 894.3 fA |
| 15 | 419.8 fA | 1.064 pA |
| 16 | 328.8 pA | 955.6 fA |
| 17 | 393.4 fA | 1.582 pA |
| 18 | 11.55 pA | 915.7 fA |
| 19 | 556.6 fA | 974.8 fA |
| 20 | 310.3 fA | 1.126 pA |
| 21 | 425.2 fA | 868.4 fA |
| 22 | 290.3 fA | 1.063 pA |
| 23 | 42.05 nA | 880.7 fA |
| 24 | 1.489 uA | 844.1 fA |
| 25 | 357.8 fA | 959 fA |
| 26 | 608.6 fA | 953.5 fA |
| 27 | 383.9 fA | 1.901 pA |
| 28 | 373.3 fA | 1.204 pA |
| 29 | 339.1 fA | 1.005 pA |
| 30 | 337.8 fA | 1.205 pA |
| 31 | 726.8 nA | 601.2 fA |
| 32 | 367.7 fA | 2.53 pA |
| 33 | 357 fA | 1.378 pA |
| 34 | 446.2 fA | 674.6 fA |
| 35 | 472.7 fA | 1.003 pA |
| 36 | 396.5 fA | 1.023 pA |
| 37 | 342.4 fA | 1.504 pA |
| 38 | 451.7 fA | 1.239 pA |
| 39 | 322 fA | 757.9 fA |
| 40 | 611 fA | 1.338 pA |

## Energy per cycle: estimates from the extracted capacitances (context only)

Never a pass mark. Formulas from F7 (../shared/docs/003_*.txt), as flow/estimate.py applies them:
- alpha C V^2 f: every node that swings (more than 10% of the lower supply between the
  operating points with the input low and high) charges once per input cycle (alpha = 1 per cycle),
  from the supply nearest its high level; a capacitor C from it to a node o draws C (dV - dV_o) V_s
  on its rising edge. E = sum over nodes, P = E f. Capacitors: build/pex/lsup_fb_x1.spice plus the 5 fF load;
  device (gate, junction) capacitances are inside the models and not counted.
- short-circuit: F7's Imean = 2 (2/T) int beta/2 (Vin - VT)^2 dt over a linear edge gives
  P_sc = beta/12 (V - 2 VT)^3 t_rf / T, so E_sc = beta/12 (V - 2 VT)^3 t_rf per cycle, for each complementary
  pair (beta the smaller device's, VT the mean of VTn and |VTp|, both fitted to the square law at
  |Vgs| = 3V/8 and V/2; t_rf = the bench's 1 ns input ramp). Ratioed stages (the mirror) have
  no F7 formula: their crowbar charge is in the gap to the simulated energy.

| figure | typ | slow | fast |
| --- | --- | --- | --- |
| alpha C V^2 (extracted C + load), from VDDL, per cycle | 5.574 fJ | 4.536 fJ | 6.724 fJ |
| alpha C V^2 (extracted C + load), from VDDH, per cycle | 111.4 fJ | 92.13 fJ | 132.7 fJ |
| short-circuit (F7, pairs), from VDDL, per cycle | 4.927 fJ | 2.02 fJ | 13.68 fJ |
| short-circuit (F7, pairs), from VDDH, per cycle | 71.94 fJ | 28.43 fJ | 181.3 fJ |
| estimate total, from VDDL, per cycle | 10.5 fJ | 6.555 fJ | 20.41 fJ |
| simulated (bench), from VDDL, full cycle | 11.78 fJ | 8.255 fJ | 21.02 fJ |
| estimate total, from VDDH, per cycle | 183.3 fJ | 120.6 fJ | 313.9 fJ |
| simulated (bench), from VDDH, full cycle | 304 fJ | 247.9 fJ | 375.4 fJ |

Nodes and pairs at typ:

| node | capacitance | level, input low | input high | charged from |
| --- | --- | --- | --- | --- |
| AN | 1.898 fF | 1.2 V | 55.51 nV | VDDL |
| DIO | 660.6 aF | 3.205 V | 3.266 V | does not swing |
| FB | 435.2 aF | 3.205 V | 516.2 pV | VDDH |
| MIR | 1.019 fF | 7.454 nV | 3.256 V | VDDH |
| X | 6.634 fF | 462.8 pV | 3.3 V | VDDH |
| XB | 862.2 aF | 3.3 V | 758.8 pV | VDDH |

| pair (gate -> output) | supply | beta | VT |
| --- | --- | --- | --- |
| A -> AN | VDDL | 488.9 uA/V2 | 352.7 mV |
| MIR -> XB | VDDH | 24.25 uA/V2 | 448.3 mV |
| XB -> X | VDDH | 38.73 uA/V2 | 456.6 mV |

Worse than sg13g2_LevelUp by more than the measurement tolerance (also rows of tests/unmet.tsv):
delay fall (A 50 % VDDL -> X 50 % VDDH) (slow), delay fall (A 50 % VDDL -> X 50 % VDDH) (typ), delay rise (A 50 % VDDL -> X 50 % VDDH) (fast), delay rise (A 50 % VDDL -> X 50 % VDDH) (typ), held current from VDDH, A high, 10 s after the edge (fs), held current from VDDH, A high, 10 s after the edge, mismatch samples over 1 nA (tt), lowest working VDDL (slow) (slow), static current from VDDH, A high (fast).

Reference document, for context only (never a pass mark): LC.FIG5 (0.35 um process, the deck's sources V1 1.8V, V2 3.3V, VGND 0V, no load, the whole deck's average power): average power 44.56 uW, times the pulse period 10 ns: 445.6 fJ per cycle.
