# lsup_cm_x1 vs the kit's sg13g2_LevelUp

Written by `python3 flow/report.py lsup_cm_x1`; `tests/gates/sim.py` re-measures and
fails when this file or the lsup_cm_x1 rows of tests/unmet.tsv disagree with a fresh run,
and when lsup_cm_x1's figures disagree with its Liberty at the bench point
(0.6 ns, 0.005 pF); tests/gates/xcheck.py re-simulates every
figure of both columns on its own decks.

Bench (flow/bench.py), the same for both cells: the input from an ideal source with the
reference documents' 1 ns edge (0.6 ns 20-80 %), starting from the settled DC state of the
level it leaves; load 5 fF to ground at the output; lsup_cm_x1 from its Magic-extracted netlist
(build/pex, with parasitic C), sg13g2_LevelUp from the kit's own netlist
(libs.ref/sg13g2_io/spice/sg13g2_io.spi; an I/O-ring cell, not a row cell, no LEF in the kit).
Corners: typ = mos_tt, 25 C, VDDL 1.2 V, VDDH 3.3 V; slow = mos_ss, 125 C, VDDL 1.08 V, VDDH 3.0 V.
Delays from the input's VDDL/2 to the output's VDDH/2 (typ 0.6 V -> 1.65 V,
slow 0.54 V -> 1.5 V). Energy per transition, per supply: the supply's energy over the
20 ns after the input edge starts, less its settled static current (before the input's
50 % point that of the state left, after it that of the state reached); it includes the
load's charge (C V^2 from VDDH when X rises). A full cycle is the sum of both edges; the
comparison with sg13g2_LevelUp uses it, not single edges. Static currents: operating point (settled DC).
Area: bounding box of all drawn layers
(lsup_cm_x1 11.040 x 4.390 um, sg13g2_LevelUp 4.750 x 20.040 um).

| figure | lsup_cm_x1 typ | sg13g2_LevelUp typ | lsup_cm_x1 slow | sg13g2_LevelUp slow |
| --- | --- | --- | --- | --- |
| area (layout bounding box, all layers) | 48.466 um2 | 95.190 um2 | 48.466 um2 | 95.190 um2 |
| delay rise (A 50 % VDDL -> X 50 % VDDH) | 677.9 ps | 846.6 ps | 1.087 ns | 1.597 ns |
| delay fall (A 50 % VDDL -> X 50 % VDDH) | 673.1 ps | 682.4 ps | 1.26 ns | 1.317 ns |
| energy from VDDL, A rising | 70.35 aJ | 2.532 fJ | -447.1 aJ | -1.167 fJ |
| energy from VDDL, A falling | 8.028 fJ | 33.63 fJ | 5.614 fJ | 22.07 fJ |
| energy from VDDL, full cycle | 8.098 fJ | 36.17 fJ | 5.167 fJ | 20.9 fJ |
| energy from VDDH, A rising | 148 fJ | 414.6 fJ | 123.2 fJ | 402 fJ |
| energy from VDDH, A falling | 44.79 fJ | 344.3 fJ | 43.13 fJ | 287.6 fJ |
| energy from VDDH, full cycle | 192.8 fJ | 758.9 fJ | 166.3 fJ | 689.6 fJ |
| static current from VDDL, A high | 39.87 pA | 154.3 pA | 374.3 pA | 1.761 nA |
| static current from VDDL, A low | 28.37 pA | 169.7 pA | 101.1 pA | 713.1 pA |
| static current from VDDH, A high | 584.9 fA | 575.3 fA | 44.9 pA | 41.23 pA |
| static current from VDDH, A low | 27.24 uA | 1.188 pA | 11.36 uA | 91.76 pA |

Worse than sg13g2_LevelUp by more than the measurement tolerance (also rows of tests/unmet.tsv):
static current from VDDH, A high (slow), static current from VDDH, A low (slow), static current from VDDH, A low (typ).

Reference document, for context only (never a pass mark): LC.FIG3 (0.35 um process, 1.8 V -> 3.3 V, no load, delay from IN 0.9 V): tr 241.6 ps, tf 393.8 ps, average power 0.2033 mW.
