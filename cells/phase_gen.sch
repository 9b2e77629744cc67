v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
phase_gen.sch    Four-phase non-overlap clock generator
------------------------------------------------------------------------} -60 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 60 0 0 {name=p1 lab=avdd}
C {iopin.sym} -300 100 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 140 0 0 {name=p3 lab=clk}
C {ipin.sym} -300 180 0 0 {name=p4 lab=clkb}
C {ipin.sym} -300 220 0 0 {name=p5 lab=en}
C {ipin.sym} -300 260 0 0 {name=p6 lab=enb}
C {ipin.sym} -300 300 0 0 {name=p7 lab=pre}
C {opin.sym} -300 340 0 0 {name=p8 lab=p1}
C {opin.sym} -300 380 0 0 {name=p9 lab=p1b}
C {opin.sym} -300 420 0 0 {name=p10 lab=p1d}
C {opin.sym} -300 460 0 0 {name=p11 lab=p1db}
C {opin.sym} -300 500 0 0 {name=p12 lab=p2}
C {opin.sym} -300 540 0 0 {name=p13 lab=p2b}
C {opin.sym} -300 580 0 0 {name=p14 lab=p2d}
C {opin.sym} -300 620 0 0 {name=p15 lab=p2db}
T {Run, en.!pre} -60 60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 180 0 0 {name=MPRA
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 150 0 1 {name=l1 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 180 0 0 {name=l2 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 210 0 1 {name=l3 sig_type=std_logic lab=run_a}
C {lab_pin.sym} 20 180 0 1 {name=l4 sig_type=std_logic lab=avdd}
T {long L in every gate
keeps Newton steps small} -40 242 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 180 0 0 {name=MPRB
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 150 0 1 {name=l5 sig_type=std_logic lab=run_a}
C {lab_pin.sym} 240 180 0 0 {name=l6 sig_type=std_logic lab=pre}
C {lab_pin.sym} 280 210 0 1 {name=l7 sig_type=std_logic lab=run}
C {lab_pin.sym} 280 180 0 1 {name=l8 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 180 0 0 {name=MNRA
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 150 0 1 {name=l9 sig_type=std_logic lab=run}
C {lab_pin.sym} 500 180 0 0 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} 540 210 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 180 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 180 0 0 {name=MNRB
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 150 0 1 {name=l13 sig_type=std_logic lab=run}
C {lab_pin.sym} 760 180 0 0 {name=l14 sig_type=std_logic lab=pre}
C {lab_pin.sym} 800 210 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 180 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Phase 1 request, x1 = run.clk.!p2} -60 290 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 410 0 0 {name=MPC1A
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 380 0 1 {name=l17 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 410 0 0 {name=l18 sig_type=std_logic lab=run}
C {lab_pin.sym} 20 440 0 1 {name=l19 sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 410 0 1 {name=l20 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 410 0 0 {name=MPC1B
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 380 0 1 {name=l21 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 240 410 0 0 {name=l22 sig_type=std_logic lab=clk}
C {lab_pin.sym} 280 440 0 1 {name=l23 sig_type=std_logic lab=c1}
C {lab_pin.sym} 280 410 0 1 {name=l24 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 410 0 0 {name=MNC1A
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 380 0 1 {name=l25 sig_type=std_logic lab=c1}
C {lab_pin.sym} 500 410 0 0 {name=l26 sig_type=std_logic lab=clk}
C {lab_pin.sym} 540 440 0 1 {name=l27 sig_type=std_logic lab=c1_s}
C {lab_pin.sym} 540 410 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 410 0 0 {name=MNC1B
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 380 0 1 {name=l29 sig_type=std_logic lab=c1_s}
C {lab_pin.sym} 760 410 0 0 {name=l30 sig_type=std_logic lab=run}
C {lab_pin.sym} 800 440 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 410 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 410 0 0 {name=MPX1A
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 380 0 1 {name=l33 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1020 410 0 0 {name=l34 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1060 440 0 1 {name=l35 sig_type=std_logic lab=x1_a}
C {lab_pin.sym} 1060 410 0 1 {name=l36 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 410 0 0 {name=MPX1B
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 380 0 1 {name=l37 sig_type=std_logic lab=x1_a}
C {lab_pin.sym} 1280 410 0 0 {name=l38 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1320 440 0 1 {name=l39 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1320 410 0 1 {name=l40 sig_type=std_logic lab=avdd}
T {waits for p2
to fall} 1260 472 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 410 0 0 {name=MNX1A
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 380 0 1 {name=l41 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1540 410 0 0 {name=l42 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1580 440 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 410 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 410 0 0 {name=MNX1B
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1840 380 0 1 {name=l45 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1800 410 0 0 {name=l46 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1840 440 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 410 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2080 410 0 0 {name=CC1
model=cap_cmim
w=6.5u
l=6.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 2080 380 0 0 {name=l233 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2080 440 0 0 {name=l234 sig_type=std_logic lab=vss}
T {holds c1 within the
rails at clock edges} 2040 472 0 0 0.2 0.2 {}
T {Phase 1 delays and drivers, p1 follows x1, e1 follows p1} -60 520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=MPD1
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 610 0 1 {name=l49 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 640 0 0 {name=l50 sig_type=std_logic lab=x1}
C {lab_pin.sym} 20 670 0 1 {name=l51 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 640 0 1 {name=l52 sig_type=std_logic lab=avdd}
T {weak, about 6 ns
into CD1} -40 702 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 640 0 0 {name=MND1
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 610 0 1 {name=l53 sig_type=std_logic lab=d1}
C {lab_pin.sym} 240 640 0 0 {name=l54 sig_type=std_logic lab=x1}
C {lab_pin.sym} 280 670 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 640 0 1 {name=l56 sig_type=std_logic lab=vss}
T {matches the rise} 220 702 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 640 0 0 {name=CD1
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {lab_pin.sym} 520 610 0 0 {name=l57 sig_type=std_logic lab=d1}
C {lab_pin.sym} 520 670 0 0 {name=l58 sig_type=std_logic lab=vss}
T {96 fF} 480 702 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 640 0 0 {name=MPP1
l=0.5u
w=1.25u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 610 0 1 {name=l59 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 760 640 0 0 {name=l60 sig_type=std_logic lab=d1}
C {lab_pin.sym} 800 670 0 1 {name=l61 sig_type=std_logic lab=p1}
C {lab_pin.sym} 800 640 0 1 {name=l62 sig_type=std_logic lab=avdd}
T {switch gates and wire,
about 100 fF in 2 ns} 740 702 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 640 0 0 {name=MNP1
l=0.6u
w=0.65u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 610 0 1 {name=l63 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1020 640 0 0 {name=l64 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1060 670 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 640 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 640 0 0 {name=MPP1B
l=0.5u
w=1.25u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 610 0 1 {name=l67 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1280 640 0 0 {name=l68 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1320 670 0 1 {name=l69 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1320 640 0 1 {name=l70 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 640 0 0 {name=MNP1B
l=0.6u
w=0.65u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 610 0 1 {name=l71 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1540 640 0 0 {name=l72 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1580 670 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 640 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 640 0 0 {name=MPE1
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1840 610 0 1 {name=l75 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1800 640 0 0 {name=l76 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1840 670 0 1 {name=l77 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1840 640 0 1 {name=l78 sig_type=std_logic lab=avdd}
T {second delay,
from p1b} 1780 702 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 640 0 0 {name=MNE1
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2100 610 0 1 {name=l79 sig_type=std_logic lab=e1}
C {lab_pin.sym} 2060 640 0 0 {name=l80 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 2100 670 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 640 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2340 640 0 0 {name=CE1
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {lab_pin.sym} 2340 610 0 0 {name=l83 sig_type=std_logic lab=e1}
C {lab_pin.sym} 2340 670 0 0 {name=l84 sig_type=std_logic lab=vss}
T {96 fF} 2300 702 0 0 0.2 0.2 {}
T {Phase 1 plate gate, p1d = x1.e1} -60 750 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 870 0 0 {name=MPG1A
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 840 0 1 {name=l85 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 870 0 0 {name=l86 sig_type=std_logic lab=x1}
C {lab_pin.sym} 20 900 0 1 {name=l87 sig_type=std_logic lab=p1db}
C {lab_pin.sym} 20 870 0 1 {name=l88 sig_type=std_logic lab=avdd}
T {drives the p1db line} -40 932 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 870 0 0 {name=MPG1B
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 840 0 1 {name=l89 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 240 870 0 0 {name=l90 sig_type=std_logic lab=e1}
C {lab_pin.sym} 280 900 0 1 {name=l91 sig_type=std_logic lab=p1db}
C {lab_pin.sym} 280 870 0 1 {name=l92 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 870 0 0 {name=MNG1A
l=1u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 840 0 1 {name=l93 sig_type=std_logic lab=p1db}
C {lab_pin.sym} 500 870 0 0 {name=l94 sig_type=std_logic lab=e1}
C {lab_pin.sym} 540 900 0 1 {name=l95 sig_type=std_logic lab=g1_s}
C {lab_pin.sym} 540 870 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 870 0 0 {name=MNG1B
l=1u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 840 0 1 {name=l97 sig_type=std_logic lab=g1_s}
C {lab_pin.sym} 760 870 0 0 {name=l98 sig_type=std_logic lab=x1}
C {lab_pin.sym} 800 900 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 870 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 870 0 0 {name=MPP1D
l=0.5u
w=1.25u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 840 0 1 {name=l101 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1020 870 0 0 {name=l102 sig_type=std_logic lab=p1db}
C {lab_pin.sym} 1060 900 0 1 {name=l103 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 1060 870 0 1 {name=l104 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 870 0 0 {name=MNP1D
l=0.6u
w=0.65u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 840 0 1 {name=l105 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 1280 870 0 0 {name=l106 sig_type=std_logic lab=p1db}
C {lab_pin.sym} 1320 900 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 870 0 1 {name=l108 sig_type=std_logic lab=vss}
T {slow e1 on top keeps
the stack node quiet} 480 932 0 0 0.2 0.2 {}
T {Phase 2 request, x2 = run.!clk.!p1, sized as phase 1} -60 980 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=MPC2A
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1070 0 1 {name=l109 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 1100 0 0 {name=l110 sig_type=std_logic lab=run}
C {lab_pin.sym} 20 1130 0 1 {name=l111 sig_type=std_logic lab=c2}
C {lab_pin.sym} 20 1100 0 1 {name=l112 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1100 0 0 {name=MPC2B
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 1070 0 1 {name=l113 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 240 1100 0 0 {name=l114 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 280 1130 0 1 {name=l115 sig_type=std_logic lab=c2}
C {lab_pin.sym} 280 1100 0 1 {name=l116 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1100 0 0 {name=MNC2A
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 1070 0 1 {name=l117 sig_type=std_logic lab=c2}
C {lab_pin.sym} 500 1100 0 0 {name=l118 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 540 1130 0 1 {name=l119 sig_type=std_logic lab=c2_s}
C {lab_pin.sym} 540 1100 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1100 0 0 {name=MNC2B
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 1070 0 1 {name=l121 sig_type=std_logic lab=c2_s}
C {lab_pin.sym} 760 1100 0 0 {name=l122 sig_type=std_logic lab=run}
C {lab_pin.sym} 800 1130 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1100 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1100 0 0 {name=MPX2A
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1070 0 1 {name=l125 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1020 1100 0 0 {name=l126 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1060 1130 0 1 {name=l127 sig_type=std_logic lab=x2_a}
C {lab_pin.sym} 1060 1100 0 1 {name=l128 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1100 0 0 {name=MPX2B
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1070 0 1 {name=l129 sig_type=std_logic lab=x2_a}
C {lab_pin.sym} 1280 1100 0 0 {name=l130 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1320 1130 0 1 {name=l131 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1320 1100 0 1 {name=l132 sig_type=std_logic lab=avdd}
T {waits for p1
to fall} 1260 1162 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1100 0 0 {name=MNX2A
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 1070 0 1 {name=l133 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1540 1100 0 0 {name=l134 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1580 1130 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1100 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1100 0 0 {name=MNX2B
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1840 1070 0 1 {name=l137 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1800 1100 0 0 {name=l138 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1840 1130 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 1100 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2080 1100 0 0 {name=CC2
model=cap_cmim
w=6.5u
l=6.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 2080 1070 0 0 {name=l235 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2080 1130 0 0 {name=l236 sig_type=std_logic lab=vss}
T {Phase 2 delays and drivers, sized as phase 1} -60 1210 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1330 0 0 {name=MPD2
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1300 0 1 {name=l141 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 1330 0 0 {name=l142 sig_type=std_logic lab=x2}
C {lab_pin.sym} 20 1360 0 1 {name=l143 sig_type=std_logic lab=d2}
C {lab_pin.sym} 20 1330 0 1 {name=l144 sig_type=std_logic lab=avdd}
T {weak, about 6 ns
into CD2} -40 1392 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1330 0 0 {name=MND2
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 1300 0 1 {name=l145 sig_type=std_logic lab=d2}
C {lab_pin.sym} 240 1330 0 0 {name=l146 sig_type=std_logic lab=x2}
C {lab_pin.sym} 280 1360 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1330 0 1 {name=l148 sig_type=std_logic lab=vss}
T {matches the rise} 220 1392 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1330 0 0 {name=CD2
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {lab_pin.sym} 520 1300 0 0 {name=l149 sig_type=std_logic lab=d2}
C {lab_pin.sym} 520 1360 0 0 {name=l150 sig_type=std_logic lab=vss}
T {96 fF} 480 1392 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1330 0 0 {name=MPP2
l=0.5u
w=1.25u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 1300 0 1 {name=l151 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 760 1330 0 0 {name=l152 sig_type=std_logic lab=d2}
C {lab_pin.sym} 800 1360 0 1 {name=l153 sig_type=std_logic lab=p2}
C {lab_pin.sym} 800 1330 0 1 {name=l154 sig_type=std_logic lab=avdd}
T {switch gates and wire,
about 100 fF in 2 ns} 740 1392 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1330 0 0 {name=MNP2
l=0.6u
w=0.65u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1300 0 1 {name=l155 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1020 1330 0 0 {name=l156 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1060 1360 0 1 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1330 0 1 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1330 0 0 {name=MPP2B
l=0.5u
w=1.25u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1300 0 1 {name=l159 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1280 1330 0 0 {name=l160 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1320 1360 0 1 {name=l161 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1320 1330 0 1 {name=l162 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1330 0 0 {name=MNP2B
l=0.6u
w=0.65u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 1300 0 1 {name=l163 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1540 1330 0 0 {name=l164 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1580 1360 0 1 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1330 0 1 {name=l166 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1330 0 0 {name=MPE2
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1840 1300 0 1 {name=l167 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1800 1330 0 0 {name=l168 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1840 1360 0 1 {name=l169 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1840 1330 0 1 {name=l170 sig_type=std_logic lab=avdd}
T {second delay,
from p2b} 1780 1392 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 1330 0 0 {name=MNE2
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2100 1300 0 1 {name=l171 sig_type=std_logic lab=e2}
C {lab_pin.sym} 2060 1330 0 0 {name=l172 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 2100 1360 0 1 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1330 0 1 {name=l174 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2340 1330 0 0 {name=CE2
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {lab_pin.sym} 2340 1300 0 0 {name=l175 sig_type=std_logic lab=e2}
C {lab_pin.sym} 2340 1360 0 0 {name=l176 sig_type=std_logic lab=vss}
T {96 fF} 2300 1392 0 0 0.2 0.2 {}
T {Phase 2 plate gate, p2d = pre + x2.e2, high through precharge} -60 1440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=MNG2A
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1530 0 1 {name=l177 sig_type=std_logic lab=p2db}
C {lab_pin.sym} -20 1560 0 0 {name=l178 sig_type=std_logic lab=pre}
C {lab_pin.sym} 20 1590 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1560 0 1 {name=l180 sig_type=std_logic lab=vss}
T {precharge term} -40 1622 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1560 0 0 {name=MNG2C
l=1u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 1530 0 1 {name=l185 sig_type=std_logic lab=p2db}
C {lab_pin.sym} 500 1560 0 0 {name=l186 sig_type=std_logic lab=e2}
C {lab_pin.sym} 540 1590 0 1 {name=l187 sig_type=std_logic lab=g2_c}
C {lab_pin.sym} 540 1560 0 1 {name=l188 sig_type=std_logic lab=vss}
T {clocked term} 480 1622 0 0 0.2 0.2 {}
T {wider, p2db rises through
it while the clock runs} 1260 1622 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1560 0 0 {name=MNG2D
l=1u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 1530 0 1 {name=l189 sig_type=std_logic lab=g2_c}
C {lab_pin.sym} 760 1560 0 0 {name=l190 sig_type=std_logic lab=x2}
C {lab_pin.sym} 800 1590 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1560 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1560 0 0 {name=MPG2B
l=1u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1530 0 1 {name=l197 sig_type=std_logic lab=g2_p}
C {lab_pin.sym} 1280 1560 0 0 {name=l198 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1320 1590 0 1 {name=l199 sig_type=std_logic lab=p2db}
C {lab_pin.sym} 1320 1560 0 1 {name=l200 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1560 0 0 {name=MPG2C
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 1530 0 1 {name=l201 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1540 1560 0 0 {name=l202 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1580 1590 0 1 {name=l203 sig_type=std_logic lab=g2_p}
C {lab_pin.sym} 1580 1560 0 1 {name=l204 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1560 0 0 {name=MPG2D
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1840 1530 0 1 {name=l205 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1800 1560 0 0 {name=l206 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1840 1590 0 1 {name=l207 sig_type=std_logic lab=g2_p}
C {lab_pin.sym} 1840 1560 0 1 {name=l208 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1560 0 0 {name=MPP2D
l=0.5u
w=1.25u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2100 1530 0 1 {name=l209 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2060 1560 0 0 {name=l210 sig_type=std_logic lab=p2db}
C {lab_pin.sym} 2100 1590 0 1 {name=l211 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 2100 1560 0 1 {name=l212 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 1560 0 0 {name=MNP2D
l=0.6u
w=0.65u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2360 1530 0 1 {name=l213 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 2320 1560 0 0 {name=l214 sig_type=std_logic lab=p2db}
C {lab_pin.sym} 2360 1590 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 1560 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2340 410 0 0 {name=CS1
model=cap_cmim
w=5.5u
l=5.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 2340 380 0 0 {name=l243 sig_type=std_logic lab=c1_s}
C {lab_pin.sym} 2340 440 0 0 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2600 410 0 0 {name=CX1
model=cap_cmim
w=4u
l=4u
m=1
spiceprefix=X}
C {lab_pin.sym} 2600 380 0 0 {name=l247 sig_type=std_logic lab=x1_a}
C {lab_pin.sym} 2600 440 0 0 {name=l248 sig_type=std_logic lab=vss}
T {holds x1_a as c1 rises
with p2 low} 2560 472 0 0 0.2 0.2 {}
T {holds the stack node} 2300 472 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2340 1100 0 0 {name=CS2
model=cap_cmim
w=5.5u
l=5.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 2340 1070 0 0 {name=l245 sig_type=std_logic lab=c2_s}
C {lab_pin.sym} 2340 1130 0 0 {name=l246 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2600 1100 0 0 {name=CX2
model=cap_cmim
w=4u
l=4u
m=1
spiceprefix=X}
C {lab_pin.sym} 2600 1070 0 0 {name=l249 sig_type=std_logic lab=x2_a}
C {lab_pin.sym} 2600 1130 0 0 {name=l250 sig_type=std_logic lab=vss}
T {holds x2_a as c2 rises
with p1 low} 2560 1162 0 0 0.2 0.2 {}
T {Wire loads} -60 1670 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 1790 0 0 {name=CWP1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1760 0 0 {name=l217 sig_type=std_logic lab=p1}
C {lab_pin.sym} 0 1820 0 0 {name=l218 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 1790 0 0 {name=CWP1B model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 260 1760 0 0 {name=l219 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 260 1820 0 0 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 1790 0 0 {name=CWP1D model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 520 1760 0 0 {name=l221 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 520 1820 0 0 {name=l222 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 1790 0 0 {name=CWP1DB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 780 1760 0 0 {name=l223 sig_type=std_logic lab=p1db}
C {lab_pin.sym} 780 1820 0 0 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 1790 0 0 {name=CWP2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1040 1760 0 0 {name=l225 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1040 1820 0 0 {name=l226 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 1790 0 0 {name=CWP2B model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1300 1760 0 0 {name=l227 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1300 1820 0 0 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 1790 0 0 {name=CWP2D model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1560 1760 0 0 {name=l229 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 1560 1820 0 0 {name=l230 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1820 1790 0 0 {name=CWP2DB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1820 1760 0 0 {name=l231 sig_type=std_logic lab=p2db}
C {lab_pin.sym} 1820 1820 0 0 {name=l232 sig_type=std_logic lab=vss}
