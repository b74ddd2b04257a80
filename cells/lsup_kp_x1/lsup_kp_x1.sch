v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lsup_kp_x1: current-mirror level shifter VDD (1.2 V) -> VDDH (3.3 V), X = A (reference LC.FIG7).
MP11 diode / MP12 mirror; MP31 (gate X) cuts the diode branch once X has followed A;
MP42 (gate NM) turns the mirror off while NM is low; MP41 (gate NI) keeps NM high.
MP41 and MP42 are narrow long keepers (W 0.15, L 1.0) so that MN12 and MN11, whose gates
only see VDDL, win both ratioed fights at the slow corner below VDDL 0.9 V.} -60 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP2
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -200 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -170 0 1 {name=l2 sig_type=std_logic lab=AN}
C {lab_pin.sym} 20 -230 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN2
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -30 0 1 {name=l6 sig_type=std_logic lab=AN}
C {lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=MP11
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -400 0 0 {name=l9 sig_type=std_logic lab=NG}
C {lab_pin.sym} 220 -370 0 1 {name=l10 sig_type=std_logic lab=NG}
C {lab_pin.sym} 220 -430 0 1 {name=l11 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 220 -400 0 1 {name=l12 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -600 0 0 {name=MP42
l=1.0u
w=0.15u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -600 0 0 {name=l13 sig_type=std_logic lab=NM}
C {lab_pin.sym} 220 -570 0 1 {name=l14 sig_type=std_logic lab=NG}
C {lab_pin.sym} 220 -630 0 1 {name=l15 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 220 -600 0 1 {name=l16 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MP31
l=0.45u
w=1.04u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -200 0 0 {name=l17 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 -170 0 1 {name=l18 sig_type=std_logic lab=NB}
C {lab_pin.sym} 220 -230 0 1 {name=l19 sig_type=std_logic lab=NG}
C {lab_pin.sym} 220 -200 0 1 {name=l20 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MN11
l=0.45u
w=3.48u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 0 0 0 {name=l21 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 -30 0 1 {name=l22 sig_type=std_logic lab=NB}
C {lab_pin.sym} 220 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=MP12
l=0.45u
w=2.6u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -400 0 0 {name=l25 sig_type=std_logic lab=NG}
C {lab_pin.sym} 420 -370 0 1 {name=l26 sig_type=std_logic lab=NM}
C {lab_pin.sym} 420 -430 0 1 {name=l27 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 420 -400 0 1 {name=l28 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -600 0 0 {name=MP41
l=1.0u
w=0.15u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -600 0 0 {name=l29 sig_type=std_logic lab=NI}
C {lab_pin.sym} 420 -570 0 1 {name=l30 sig_type=std_logic lab=NM}
C {lab_pin.sym} 420 -630 0 1 {name=l31 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 420 -600 0 1 {name=l32 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN12
l=0.45u
w=2.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 0 0 0 {name=l33 sig_type=std_logic lab=AN}
C {lab_pin.sym} 420 -30 0 1 {name=l34 sig_type=std_logic lab=NM}
C {lab_pin.sym} 420 30 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MP21
l=0.45u
w=0.52u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -200 0 0 {name=l37 sig_type=std_logic lab=NM}
C {lab_pin.sym} 620 -170 0 1 {name=l38 sig_type=std_logic lab=NI}
C {lab_pin.sym} 620 -230 0 1 {name=l39 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 620 -200 0 1 {name=l40 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN21
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 0 0 0 {name=l41 sig_type=std_logic lab=NM}
C {lab_pin.sym} 620 -30 0 1 {name=l42 sig_type=std_logic lab=NI}
C {lab_pin.sym} 620 30 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MP22
l=0.45u
w=1.04u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -200 0 0 {name=l45 sig_type=std_logic lab=NI}
C {lab_pin.sym} 820 -170 0 1 {name=l46 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 -230 0 1 {name=l47 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 820 -200 0 1 {name=l48 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN22
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 0 0 0 {name=l49 sig_type=std_logic lab=NI}
C {lab_pin.sym} 820 -30 0 1 {name=l50 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 30 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=A}
C {opin.sym} 1000 -100 0 0 {name=p2 lab=X}
C {iopin.sym} -200 100 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 140 0 0 {name=p4 lab=VDDH}
C {iopin.sym} -200 180 0 0 {name=p5 lab=VSS}
