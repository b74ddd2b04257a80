v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lsup_fb_x1: current-mirror level shifter VDD (1.2 V) -> VDDH (3.3 V) with feedback PMOS (LC.FIG5), X = A.
MN11 pulls the diode MP11 through MP31 until X is high; then MP31 (gate X) cuts the diode branch and
MIR is held only by the mirror of leakage: no static mirror current at the kit's tt, ss, ff and sf
sections, but with A high a static path at fs and in some tt mismatch samples (reports/lsup_fb_x1.md,
Held input). MP12/MN12 drive MIR, read by the two inverters
MP21/MN21 and MP22/MN22. MP11 is weak (W 0.3 L 0.8) so MIR stays within 0.1*VDDH of VDDH with A high.} -60 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP2
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -200 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -230 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=AN}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MN2
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -200 0 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 -230 0 1 {name=l6 sig_type=std_logic lab=AN}
C {lab_pin.sym} 220 -170 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=MN11
l=0.45u
w=0.9u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -200 0 0 {name=l9 sig_type=std_logic lab=A}
C {lab_pin.sym} 420 -230 0 1 {name=l10 sig_type=std_logic lab=FB}
C {lab_pin.sym} 420 -170 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MP31
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -200 0 0 {name=l13 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 -230 0 1 {name=l14 sig_type=std_logic lab=DIO}
C {lab_pin.sym} 620 -170 0 1 {name=l15 sig_type=std_logic lab=FB}
C {lab_pin.sym} 620 -200 0 1 {name=l16 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MP11
l=0.8u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -200 0 0 {name=l17 sig_type=std_logic lab=DIO}
C {lab_pin.sym} 820 -230 0 1 {name=l18 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 820 -170 0 1 {name=l19 sig_type=std_logic lab=DIO}
C {lab_pin.sym} 820 -200 0 1 {name=l20 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=MP12
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 -200 0 0 {name=l21 sig_type=std_logic lab=DIO}
C {lab_pin.sym} 1020 -230 0 1 {name=l22 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1020 -170 0 1 {name=l23 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 1020 -200 0 1 {name=l24 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN12
l=0.45u
w=0.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 100 0 0 {name=l25 sig_type=std_logic lab=AN}
C {lab_pin.sym} 20 70 0 1 {name=l26 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 20 130 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=MP21
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 100 0 0 {name=l29 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 220 70 0 1 {name=l30 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 220 130 0 1 {name=l31 sig_type=std_logic lab=XB}
C {lab_pin.sym} 220 100 0 1 {name=l32 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=MN21
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 100 0 0 {name=l33 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 420 70 0 1 {name=l34 sig_type=std_logic lab=XB}
C {lab_pin.sym} 420 130 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 100 0 0 {name=MP22
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 100 0 0 {name=l37 sig_type=std_logic lab=XB}
C {lab_pin.sym} 620 70 0 1 {name=l38 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 620 130 0 1 {name=l39 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 100 0 1 {name=l40 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 100 0 0 {name=MN22
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 100 0 0 {name=l41 sig_type=std_logic lab=XB}
C {lab_pin.sym} 820 70 0 1 {name=l42 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 130 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 100 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=A}
C {opin.sym} 1300 -100 0 0 {name=p2 lab=X}
C {iopin.sym} -200 100 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 140 0 0 {name=p4 lab=VDDH}
C {iopin.sym} -200 180 0 0 {name=p5 lab=VSS}
