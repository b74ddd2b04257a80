# coshift row template (first form)

`coshift_template.tcl` is sourced by `flow/layout.tcl` before each cell's
`cells/CELL/CELL.tcl`.  It holds the one rule table (`RULE`, keyed by the kit's
rule names, nm), the kit row edges a neighbour sees (`ROW`), the edges derived
from both, and the drawing helpers (`cs_box`, `cs_cut`, `cs_via1`, `cs_pin`,
`cs_implant`, `cs_row`, `cs_pins` (the ports in the definition's order),
`cs_netlabel`, `cs_lv_inverter` (the 1.2 V input inverter column)).  Rule values: the kit's KLayout deck
(`libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json`) and
`SG13G2_os_layout_rules.pdf`; `.dig` values are the DigiBnd relaxations of
section 8.1.  Kit row edges were measured on `sg13g2_inv_1` with klayout.db
(only the edges needed to abut; no kit geometry is copied).

## Row

```
 y (um)                                    x: 0 ............................ W  (W = n x 0.48, CoreSite)
 4.17 ┬ - - - - - - - - - - - - - - - - - - - - - - - - - - - - - - - - - - - ┐  LV NWell strip, x -0.24 .. W+0.24
 4.00 ┤ ███████████████████ VDD rail, Metal1 3.56 .. 4.00 ████████████████████ │  (kit: VDD rail)
 3.93 ┤  ░░ N+ tie 3.63..3.93, one Cont per site at x = 0.24 + 0.48 k ░░░░░░░  │  tie enclosed by NW.e 0.24
 3.78 ┼ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ cell top (prBoundary) ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ┤
 3.60 ┤  pSD band top (0.03 below the N+ tie), LV PMOS column only             │
 3.39 ┼ - - - - - - LV strip bottom = 3.63 - NW.e(0.24) - - - - - - - - - - - - ┘  (= flipped row above's NWell bottom)
 3.08 ┤       HV N+ Activ top  = 3.39 - NW.d1.dig(0.31)
      │       HV NMOS Activ: gate >= pSD.j1(0.40) from the HV PMOS pSD,
      │       ThickGateOx (Activ + TGO.a 0.27) kept TGO.b(0.27) from the N+ tie
 1.90 ┤       HV N+ Activ bottom = 1.59 + NW.d1.dig(0.31)
 1.76 ┤  pSD band bottom (kit PMOS rows: pSD 1.76 .. 3.60, x from -0.07)
 1.75 ┤  kit neighbours' NWell bottom (x within 0.24 of our edges)
 1.59 ┼ ┌──────── 3.3 V NWell top = 3.39 - NW.b1(1.80) ────────┐
 1.28 ┤ │  HV P+ Activ top = 1.59 - NW.c1.dig(0.31)            │
 0.95 ┤ │ ▓▓▓▓▓▓▓▓ VDDH Metal2 track 0.73 .. 0.95 (centre 0.84 = 2 x 0.42 M2 pitch), full width
 0.73 ┤ │ ▓▓▓▓▓▓▓▓ so abutting cells share it; M2 tracks 0.42 and 1.26 stay free
 0.70 ┤ │  HV P+ Activ bottom = 0.39 + NW.c1.dig(0.31)          │
 0.39 ┼ └──────── 3.3 V NWell bottom = 0.15 + NW.f(0.24) ──────┘
 0.22 ┤ ███████████████████ VSS rail, Metal1 -0.22 .. 0.22 ████████████████████
 0.15 ┤  ░░ P+ tie -0.15..0.15 (pSD -0.18..0.18), one Cont per site ░░░░░░░░░░░
 0.00 ┼ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ cell bottom; DigiBnd (16/0) over 0..W x 0..3.78 ─
```

Horizontally the 3.3 V NWell keeps NW.b1 (1.80, euclidean) from every 1.2 V
NWell: from a kit neighbour's NWell, which reaches 0.24 into our cell above
y = 1.75 (`ROW(hv_nw_side)` = 0.24 + 1.80 = 2.04 from the cell edge), and from
the cell's own LV column (the 1.2 V NWell of its input stage, joined to the
strip).  Below the 3.3 V NWell the flipped row beneath reaches up to
y = -1.75, 2.14 away.

## Numbers and their rules

| edge | value (um) | from |
|---|---|---|
| row height, site | 3.78, 0.48 | kit CoreSite |
| VSS rail, VDD rail (Metal1) | -0.22..0.22, 3.56..4.00 | kit rails |
| P+ / N+ ties | -0.15..0.15 / 3.63..3.93 | kit ties |
| LV NWell strip bottom | 3.39 | 3.63 - NW.e 0.24 |
| 3.3 V NWell | 0.39..1.59 | 0.15 + NW.f 0.24 ; 3.39 - NW.b1 1.80 |
| HV P+ Activ band | 0.70..1.28 | NW.c1.dig 0.31 inside it |
| HV PMOS Activ bottom (lsup_cm_x1) | 0.76 | 0.15 + TGO.b 0.27 + 0.34 (TGO.c's value kept as margin, see below) |
| HV N+ Activ band | 1.90..3.08 | NW.d1.dig 0.31 from both NWells |
| HV NMOS gate bottom above a HV PMOS | 2.06 | PMOS top + pSD.i1 0.40 + pSD.j1 0.40 |
| HV NMOS Activ top (lsup_cm_x1) | 3.02 | 3.63 - TGO.b 0.27 - 0.34 (as above) |
| VDDH track | 0.73..0.95 | 2 x M2 pitch 0.42, width 0.22 >= M2.a 0.20 |
| 3.3 V NWell to cell edge | >= 2.04 | 0.24 (kit overhang) + NW.b1 1.80 |
| HV Activ to cell side (left/right) | >= 0.70 | TGO.a 0.27 + TGO.e 0.86 / 2, so a cell and its mirror abut with TGO.e between their ThickGateOx (the kit deck checks only TGO.f) |
| pSD band | x -0.07.., y 1.76..3.60 | kit PMOS pSD; 0.03 = pSD.d1 below the N+ tie |
| Metal1 under the VDD rail | <= 3.34 | 3.56 - M1.e 0.22 (rail wider than 0.30) |

## DigiBnd

Our cells carry DigiBnd (GDS 16/0) over the whole cell box, painted in Magic
as `digisub` (Magic writes `digisub` as 16/0).  Inside it the kit deck relaxes
NW.c1, NW.d1, NW.e1 to 0.31/0.31/0.24 and NW.f1 to 0.24 (NW.f1.digibnd) and
Cnt.c to 0.05: without it, lsup_cm_x1 alone fails NW.c1 (3), NW.d1 (5) and
NW.e1 (3).  lsup_cm_x1 uses Cnt.c.dig (0.05) for the Activ ends in x along
its width-critical path (LV drain, HV PMOS chain, hvntap, MN2), which keeps it
at 22 sites.  Effect on Magic extraction (checked): `digisub` makes the p-substrate
under the cell a node of its own rather than the global substrate; the P+ tie
under the VSS rail joins it to VSS, so NMOS bodies and substrate capacitances
come out on VSS.  The same happens when `flow/pex.py` reads the GDS back (16/0
is read as `digisub`).  KLayout LVS ignores 16/0.

## Tap policy

The kit has no tap cell: every kit cell ties its wells under the rails.  Ours
do the same: a P+ substrate tie under VSS and an N+ NWell tie under VDD across
the whole cell, one contact per site on the site centre (x = 0.24 + 0.48 k), so
any row of coshift and kit cells has ties within LU.a/LU.b (20 um).  A cell with
a 3.3 V NWell draws its own N+ tie inside it (hvntap, enclosed by NW.e1.dig
0.24), contacted to the VDDH track.

## Layers Magic only generates

ThickGateOx and pSD come from Magic's GDS output rules (HV device types grow
ThickGateOx by 0.27 and merge within 0.86; HV PMOS gates get pSD 0.40).  The
kit deck's TGO.c (0.34 over the gate) does not flag Magic's 0.27 at a gate's
Activ edge (the W direction); lsup_cm_x1 still keeps 0.34 there between the
HV Activ and the rail ties, as margin.  The
pSD band above is not something Magic would generate, so the cell script
records it with `cs_implant` and `flow/layout.py` adds it to the GDS.

## A check the kit deck does not do

The kit deck's NW.b1 traces NWell nets through Activ including transistor
channels, so in a level shifter (a transistor path from VDD to VDDH) the 1.2 V
and 3.3 V NWells are one net to it and NW.b1 never fires.  `flow/drc.py` adds
NW.b1.nets: NW.b1 with nets traced through source/drain Activ only.  All DRC
contexts run it; `tests/cases/lsup_cm_x1_drc_limit_nwell_space.tcl` at 1.795 um is caught
only by it.  Two NWells drawn touching are one shape, which no spacing rule sees:
NW.b1.merged (also in `flow/drc.py`, every run) fails a well that carries ties of two
nets or holds both a 1.2 V and a 3.3 V PMOS (`tests/cases/lsup_cm_x1_drc_nwell_touch.tcl`).
