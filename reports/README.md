# coshift cells ranked

Written by the build (`make report`, flow/report.py lsup_cm_x1 lsup_fb_x1 lsup_kp_x1); tests/gates/sim.py checks it
against the build's like the per-cell reports, tests/gates/xcheck_report.py recomputes the ranks. Each figure with its rank in parentheses (1 = smallest =
best; energy per cycle is the bench's full cycle, both edges). The per-cell reports (reports/CELL.md)
hold every corner, the definitions and the context (estimates, the documents' figures).
The static VDDH columns are operating points at typ and slow; the held columns hold the input
for 10 s at each of the kit's MOS sections tt/ss/ff/sf/fs (25 C, VDDL 1.2 V, VDDH 3.3 V; the largest of
both states) and over 40 mismatch samples per state (samples over 1 nA, both states): a
cell that ranks first at typ can still draw uA at another corner. The kit cell is not held ("-").

| cell | area | delay rise typ | delay fall typ | energy/cycle VDDL typ | energy/cycle VDDH typ | static VDDH, input low typ | static VDDH, input high typ | static VDDH, input low slow | held VDDH 10 s, worst kit corner | held VDDH over 1 nA, mismatch /80 | lowest VDDL (slow) | MC failures /50 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| lsup_cm_x1 | 48.466 um2 (1) | 677.9 ps (1) | 673.1 ps (2) | 8.098 fJ (1) | 192.8 fJ (1) | 27.24 uA (4) | 585 fA (3) | 11.36 uA (4) | 35.21 uA (3) | 40 (3) | 0.80 V (1) | 0 (1) |
| lsup_fb_x1 | 52.680 um2 (2) | 988.5 ps (4) | 730.5 ps (4) | 11.78 fJ (2) | 304 fJ (2) | 924.2 fA (1) | 437.9 fA (1) | 55.63 pA (1) | 25.38 uA (2) | 3 (2) | 0.99 V (4) | 50 (3) |
| lsup_kp_x1 | 88.502 um2 (3) | 908.4 ps (3) | 661.4 ps (1) | 14.65 fJ (3) | 541.8 fJ (3) | 1.532 pA (3) | 676.1 fA (4) | 123.5 pA (3) | 15.74 pA (1) | 0 (1) | 0.88 V (2) | 0 (1) |
| sg13g2_LevelUp | 95.190 um2 (4) | 846.6 ps (2) | 682.4 ps (3) | 36.17 fJ (4) | 758.9 fJ (4) | 1.188 pA (2) | 575.3 fA (2) | 91.76 pA (2) | - | - | 0.98 V (3) | 50 (3) |
