v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
subtractor.sch    Difference amplifier, gain 0.5, with precharge
------------------------------------------------------------------------} -60 -260 0 0 0.4 0.4 {}
T {Bias mirror} -60 170 0 0 0.4 0.4 {}
T {10 uA diode, unit
of every mirror} -40 352 0 0 0.2 0.2 {}
T {20 uA tail} 220 352 0 0 0.2 0.2 {}
T {60 uA, enough for
400 kOhm and 5 pF} 480 352 0 0 0.2 0.2 {}
T {Input pair and mirror load} -60 400 0 0 0.4 0.4 {}
T {W/L = 80 keeps Vsg low
with inputs at vcm + 0.4 V} -40 582 0 0 0.2 0.2 {}
T {matches M1} 220 582 0 0 0.2 0.2 {}
T {long and narrow, low gm
keeps its offset share small} 480 582 0 0 0.2 0.2 {}
T {matches M3} 740 582 0 0 0.2 0.2 {}
T {Output stage and compensation} -60 630 0 0 0.4 0.4 {}
T {sized for 90 uA, sinks
60 uA with more gm} -40 812 0 0 0.2 0.2 {}
T {6.3 kOhm, left-half-plane
zero above crossover} 220 812 0 0 0.2 0.2 {}
T {2.4 pF, 65 degrees or
more with 5 pF} 480 812 0 0 0.2 0.2 {}
T {Power-down clamps} -60 860 0 0 0.4 0.4 {}
T {rated L, ties the mirror
gate line to avdd} -40 1042 0 0 0.2 0.2 {}
T {rated L} 220 1042 0 0 0.2 0.2 {}
T {rated L} 480 1042 0 0 0.2 0.2 {}
T {Gain network, R2/R1 = 0.5} -60 1100 0 0 0.4 0.4 {}
T {400 kOhm unit,
R1 is two in series} -40 1282 0 0 0.2 0.2 {}
T {R2, one unit} 480 1282 0 0 0.2 0.2 {}
T {8 pF, 50 kHz pole
with R2} 740 1282 0 0 0.2 0.2 {}
T {matches C2A, returned to vss
so that kicks on vcm reach out
through the 75 kHz pole} 740 1442 0 0 0.2 0.2 {}
T {1 pF on the R1 tap,
an 800 kHz pole that
keeps the TIA edges
from out} 1000 1282 0 0 0.2 0.2 {}
T {matches CMA} 1000 1442 0 0 0.2 0.2 {}
T {Precharge switches across C2} -60 1490 0 0 0.4 0.4 {}
T {rated L, 8 pF clears
in well under 10 us} -40 1672 0 0 0.2 0.2 {}
T {Wire loads} -60 1720 0 0 0.4 0.4 {}
C {iopin.sym} -300 60 0 0 {name=p1 lab=avdd}
C {iopin.sym} -300 100 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 140 0 0 {name=p3 lab=in1}
C {ipin.sym} -300 180 0 0 {name=p4 lab=in2}
C {ipin.sym} -300 220 0 0 {name=p5 lab=vcm}
C {opin.sym} -300 260 0 0 {name=p6 lab=out}
C {iopin.sym} -300 300 0 0 {name=p7 lab=ibias}
C {ipin.sym} -300 340 0 0 {name=p8 lab=en}
C {ipin.sym} -300 380 0 0 {name=p9 lab=enb}
C {ipin.sym} -300 420 0 0 {name=p10 lab=pre}
C {ipin.sym} -300 460 0 0 {name=p11 lab=preb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 290 0 0 {name=MB
l=1u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 320 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 290 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 260 0 1 {name=l3 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 290 0 1 {name=l4 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 290 0 0 {name=MT
l=1u
w=5u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 320 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 240 290 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 260 0 1 {name=l7 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 280 290 0 1 {name=l8 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 290 0 0 {name=M7
l=1u
w=5u
ng=1
m=6
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 320 0 1 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 500 290 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 540 260 0 1 {name=l11 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 290 0 1 {name=l12 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=M1
l=1u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 550 0 1 {name=l13 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -20 520 0 0 {name=l14 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 20 490 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 520 0 1 {name=l16 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 520 0 0 {name=M2
l=1u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 550 0 1 {name=l17 sig_type=std_logic lab=first}
C {lab_pin.sym} 240 520 0 0 {name=l18 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 280 490 0 1 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 520 0 1 {name=l20 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 520 0 0 {name=M3
l=6u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 490 0 1 {name=l21 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 500 520 0 0 {name=l22 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 540 550 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 520 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 520 0 0 {name=M4
l=6u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 490 0 1 {name=l25 sig_type=std_logic lab=first}
C {lab_pin.sym} 760 520 0 0 {name=l26 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 800 550 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 520 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 750 0 0 {name=M6
l=1u
w=28u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 720 0 1 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 750 0 0 {name=l30 sig_type=std_logic lab=first}
C {lab_pin.sym} 20 780 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 750 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 260 750 0 0 {name=RZ
w=1u
l=24u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 720 0 0 {name=l33 sig_type=std_logic lab=first}
C {lab_pin.sym} 260 780 0 0 {name=l34 sig_type=std_logic lab=comp}
C {sg13g2_pr/cap_cmim.sym} 520 750 0 0 {name=CC
model=cap_cmim
w=40u
l=40u
m=1
spiceprefix=X
}
C {lab_pin.sym} 520 720 0 0 {name=l35 sig_type=std_logic lab=comp}
C {lab_pin.sym} 520 780 0 0 {name=l36 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 980 0 0 {name=MC1
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1010 0 1 {name=l37 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 980 0 0 {name=l38 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 950 0 1 {name=l39 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 980 0 1 {name=l40 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 980 0 0 {name=MC2
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 950 0 1 {name=l41 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 240 980 0 0 {name=l42 sig_type=std_logic lab=enb}
C {lab_pin.sym} 280 1010 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 980 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 980 0 0 {name=MC3
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 950 0 1 {name=l45 sig_type=std_logic lab=first}
C {lab_pin.sym} 500 980 0 0 {name=l46 sig_type=std_logic lab=enb}
C {lab_pin.sym} 540 1010 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 980 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 1220 0 0 {name=R1A
w=1u
l=1547.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1190 0 0 {name=l49 sig_type=std_logic lab=in1}
C {lab_pin.sym} 0 1250 0 0 {name=l50 sig_type=std_logic lab=in1_mid}
C {sg13g2_pr/rppd.sym} 260 1220 0 0 {name=R1B
w=1u
l=1547.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 1190 0 0 {name=l51 sig_type=std_logic lab=in1_mid}
C {lab_pin.sym} 260 1250 0 0 {name=l52 sig_type=std_logic lab=sum_n}
C {sg13g2_pr/rppd.sym} 520 1220 0 0 {name=R2A
w=1u
l=1547.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 1190 0 0 {name=l53 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 520 1250 0 0 {name=l54 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 780 1220 0 0 {name=C2A
model=cap_cmim
w=73u
l=73u
m=1
spiceprefix=X
}
C {lab_pin.sym} 780 1190 0 0 {name=l55 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 780 1250 0 0 {name=l56 sig_type=std_logic lab=out}
C {sg13g2_pr/rppd.sym} 0 1380 0 0 {name=R1C
w=1u
l=1547.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1350 0 0 {name=l57 sig_type=std_logic lab=in2}
C {lab_pin.sym} 0 1410 0 0 {name=l58 sig_type=std_logic lab=in2_mid}
C {sg13g2_pr/rppd.sym} 260 1380 0 0 {name=R1D
w=1u
l=1547.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 1350 0 0 {name=l59 sig_type=std_logic lab=in2_mid}
C {lab_pin.sym} 260 1410 0 0 {name=l60 sig_type=std_logic lab=sum_p}
C {sg13g2_pr/rppd.sym} 520 1380 0 0 {name=R2B
w=1u
l=1547.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 1350 0 0 {name=l61 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 520 1410 0 0 {name=l62 sig_type=std_logic lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 780 1380 0 0 {name=C2B
model=cap_cmim
w=73u
l=73u
m=1
spiceprefix=X
}
C {lab_pin.sym} 780 1350 0 0 {name=l63 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 780 1410 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 1220 0 0 {name=CMA
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1040 1190 0 0 {name=l95 sig_type=std_logic lab=in1_mid}
C {lab_pin.sym} 1040 1250 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 1380 0 0 {name=CMB
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1040 1350 0 0 {name=l97 sig_type=std_logic lab=in2_mid}
C {lab_pin.sym} 1040 1410 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1610 0 0 {name=MPN1
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1580 0 1 {name=l65 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} -20 1610 0 0 {name=l66 sig_type=std_logic lab=pre}
C {lab_pin.sym} 20 1640 0 1 {name=l67 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 1610 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1610 0 0 {name=MPP1
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 1640 0 1 {name=l69 sig_type=std_logic lab=out}
C {lab_pin.sym} 240 1610 0 0 {name=l70 sig_type=std_logic lab=preb}
C {lab_pin.sym} 280 1580 0 1 {name=l71 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 280 1610 0 1 {name=l72 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1610 0 0 {name=MPN2
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 1580 0 1 {name=l73 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 500 1610 0 0 {name=l74 sig_type=std_logic lab=pre}
C {lab_pin.sym} 540 1640 0 1 {name=l75 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 540 1610 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1610 0 0 {name=MPP2
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 1640 0 1 {name=l77 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 760 1610 0 0 {name=l78 sig_type=std_logic lab=preb}
C {lab_pin.sym} 800 1580 0 1 {name=l79 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 800 1610 0 1 {name=l80 sig_type=std_logic lab=avdd}
C {sg13g2_pr/cap_cpara.sym} 0 1840 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1810 0 0 {name=l81 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 1870 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 1840 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 260 1810 0 0 {name=l83 sig_type=std_logic lab=first}
C {lab_pin.sym} 260 1870 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 1840 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 520 1810 0 0 {name=l85 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 1870 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 1840 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 780 1810 0 0 {name=l87 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 780 1870 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 1840 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1040 1810 0 0 {name=l89 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1040 1870 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 1840 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1300 1810 0 0 {name=l91 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 1300 1870 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 1840 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1560 1810 0 0 {name=l93 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 1560 1870 0 0 {name=l94 sig_type=std_logic lab=vss}
