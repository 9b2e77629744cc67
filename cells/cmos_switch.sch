v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
cmos_switch.sch    sg13_hv transmission gate with dummies
------------------------------------------------------------------------} -60 -260 0 0 0.4 0.4 {}
T {Pass devices} -60 170 0 0 0.4 0.4 {}
T {1.3 kOhm at avdd/2, ss, -40 C;
L is the shortest rated for 3.3 V} -40 352 0 0 0.2 0.2 {}
T {twice MN for mobility} 220 352 0 0 0.2 0.2 {}
T {Half-size dummies} -60 400 0 0 0.4 0.4 {}
T {half of MN} -40 582 0 0 0.2 0.2 {}
T {half of MP} 220 582 0 0 0.2 0.2 {}
T {Wire loads} -60 630 0 0 0.4 0.4 {}
C {iopin.sym} -300 60 0 0 {name=p1 lab=a}
C {iopin.sym} -300 100 0 0 {name=p2 lab=b}
C {ipin.sym} -300 140 0 0 {name=p3 lab=on}
C {ipin.sym} -300 180 0 0 {name=p4 lab=onb}
C {iopin.sym} -300 220 0 0 {name=p5 lab=avdd}
C {iopin.sym} -300 260 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 290 0 0 {name=MN
l=0.6u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 260 0 1 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 290 0 0 {name=l2 sig_type=std_logic lab=on}
C {lab_pin.sym} 20 320 0 1 {name=l3 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 290 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 290 0 0 {name=MP
l=0.5u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 320 0 1 {name=l5 sig_type=std_logic lab=b}
C {lab_pin.sym} 240 290 0 0 {name=l6 sig_type=std_logic lab=onb}
C {lab_pin.sym} 280 260 0 1 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 280 290 0 1 {name=l8 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MNDA
l=0.6u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 490 0 1 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 520 0 0 {name=l10 sig_type=std_logic lab=onb}
C {lab_pin.sym} 20 550 0 1 {name=l11 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 520 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 520 0 0 {name=MPDA
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 550 0 1 {name=l13 sig_type=std_logic lab=a}
C {lab_pin.sym} 240 520 0 0 {name=l14 sig_type=std_logic lab=on}
C {lab_pin.sym} 280 490 0 1 {name=l15 sig_type=std_logic lab=a}
C {lab_pin.sym} 280 520 0 1 {name=l16 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 520 0 0 {name=MNDB
l=0.6u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 490 0 1 {name=l17 sig_type=std_logic lab=b}
C {lab_pin.sym} 500 520 0 0 {name=l18 sig_type=std_logic lab=onb}
C {lab_pin.sym} 540 550 0 1 {name=l19 sig_type=std_logic lab=b}
C {lab_pin.sym} 540 520 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 520 0 0 {name=MPDB
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 550 0 1 {name=l21 sig_type=std_logic lab=b}
C {lab_pin.sym} 760 520 0 0 {name=l22 sig_type=std_logic lab=on}
C {lab_pin.sym} 800 490 0 1 {name=l23 sig_type=std_logic lab=b}
C {lab_pin.sym} 800 520 0 1 {name=l24 sig_type=std_logic lab=avdd}
C {sg13g2_pr/cap_cpara.sym} 0 750 0 0 {name=CWA model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 720 0 0 {name=l25 sig_type=std_logic lab=a}
C {lab_pin.sym} 0 780 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 750 0 0 {name=CWB model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 260 720 0 0 {name=l27 sig_type=std_logic lab=b}
C {lab_pin.sym} 260 780 0 0 {name=l28 sig_type=std_logic lab=vss}
