v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
opamp.sch    Two-stage Miller amplifier with power-down
------------------------------------------------------------------------} -60 -260 0 0 0.4 0.4 {}
T {Bias mirror} -60 170 0 0 0.4 0.4 {}
T {10 uA diode, unit
of every mirror} -40 352 0 0 0.2 0.2 {}
T {40 uA tail} 220 352 0 0 0.2 0.2 {}
T {120 uA quiescent; its gate follows
first through CB, so it also sources
the packets of the plate edges} 480 352 0 0 0.2 0.2 {}
T {Input pair and mirror load} -60 400 0 0 0.4 0.4 {}
T {320 um2 each for 0.36 mV of pair
offset sigma, 16 fingers to split
into common-centroid units} -40 582 0 0 0.2 0.2 {}
T {matches M1} 220 582 0 0 0.2 0.2 {}
T {long, so its low gm keeps
its offset share small} 480 582 0 0 0.2 0.2 {}
T {matches M3} 740 582 0 0 0.2 0.2 {}
T {Output stage and compensation} -60 630 0 0 0.4 0.4 {}
T {2 pF, ten times the gate of M7, so
its gate takes 0.9 of each step of first} 740 812 0 0 0.2 0.2 {}
T {500 kOhm holds the mean of gate7
at the mirror's; corner 150 kHz} 1000 812 0 0 0.2 0.2 {}
T {wide for saturation
at out = 0.3 V} -40 812 0 0 0.2 0.2 {}
T {4.4 kOhm, left-half-plane zero near
17 MHz; 6.3 kOhm left 40 degrees at
slow_cold once M7 was driven by CB} 220 812 0 0 0.2 0.2 {}
T {2.4 pF, GBW 25 MHz at tt and 17 MHz
at ss, 125 C, 1,130 MHz pF with Cf} 480 812 0 0 0.2 0.2 {}
T {Power-down clamps} -60 860 0 0 0.4 0.4 {}
T {ties the mirror gate line
to avdd; L of every clamp is
the shortest rated for a 3.3 V
gate} -40 1042 0 0 0.2 0.2 {}
T {mirror to vss} 220 1042 0 0 0.2 0.2 {}
T {first to vss; sized against
MC4 so that M6 and M7 stop
together as enable falls} 480 1042 0 0 0.2 0.2 {}
T {gate7 to avdd; RB alone is
too slow to stop M7 as enable
falls, and out would run to avdd} 740 1042 0 0 0.2 0.2 {}
T {diode: holds gate7 within a
threshold of ibias as first rises
at wake, where RB is too slow and
CB lifted gate7 above avdd} 1000 1042 0 0 0.2 0.2 {}
T {parks the pair's well in sleep;
left floating, the falling inputs
pull it below vss} 1260 1042 0 0 0.2 0.2 {}
T {Wire loads} -60 1180 0 0 0.4 0.4 {}
C {iopin.sym} -300 60 0 0 {name=p1 lab=avdd}
C {iopin.sym} -300 100 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 140 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 180 0 0 {name=p4 lab=inn}
C {opin.sym} -300 220 0 0 {name=p5 lab=out}
C {iopin.sym} -300 260 0 0 {name=p6 lab=ibias}
C {ipin.sym} -300 300 0 0 {name=p7 lab=en}
C {ipin.sym} -300 340 0 0 {name=p8 lab=enb}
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
m=4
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
m=12
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 320 0 1 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 500 290 0 0 {name=l10 sig_type=std_logic lab=gate7}
C {lab_pin.sym} 540 260 0 1 {name=l11 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 290 0 1 {name=l12 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=M1
l=1u
w=320u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 550 0 1 {name=l13 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -20 520 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 490 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 520 0 1 {name=l16 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 520 0 0 {name=M2
l=1u
w=320u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 550 0 1 {name=l17 sig_type=std_logic lab=first}
C {lab_pin.sym} 240 520 0 0 {name=l18 sig_type=std_logic lab=inp}
C {lab_pin.sym} 280 490 0 1 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 520 0 1 {name=l20 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 520 0 0 {name=M3
l=8u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 490 0 1 {name=l21 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 500 520 0 0 {name=l22 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 540 550 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 520 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 520 0 0 {name=M4
l=8u
w=20u
ng=2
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
w=48u
ng=6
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
l=17u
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
C {sg13g2_pr/cap_cmim.sym} 780 750 0 0 {name=CB
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 780 720 0 0 {name=l59 sig_type=std_logic lab=gate7}
C {lab_pin.sym} 780 780 0 0 {name=l60 sig_type=std_logic lab=first}
C {sg13g2_pr/rhigh.sym} 1040 750 0 0 {name=RB
w=0.5u
l=169u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1040 720 0 0 {name=l61 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1040 780 0 0 {name=l62 sig_type=std_logic lab=gate7}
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
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 950 0 1 {name=l45 sig_type=std_logic lab=first}
C {lab_pin.sym} 500 980 0 0 {name=l46 sig_type=std_logic lab=enb}
C {lab_pin.sym} 540 1010 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 980 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 980 0 0 {name=MC4
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 1010 0 1 {name=l65 sig_type=std_logic lab=gate7}
C {lab_pin.sym} 760 980 0 0 {name=l66 sig_type=std_logic lab=en}
C {lab_pin.sym} 800 950 0 1 {name=l67 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 800 980 0 1 {name=l68 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 980 0 0 {name=MC5
l=0.5u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1010 0 1 {name=l69 sig_type=std_logic lab=gate7}
C {lab_pin.sym} 1020 980 0 0 {name=l70 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1060 950 0 1 {name=l71 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1060 980 0 1 {name=l72 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 980 0 0 {name=MC6
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 950 0 1 {name=l73 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1280 980 0 0 {name=l74 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1320 1010 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 980 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l49 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 1330 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 1300 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 260 1270 0 0 {name=l51 sig_type=std_logic lab=first}
C {lab_pin.sym} 260 1330 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 1300 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 520 1270 0 0 {name=l53 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 1330 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 1300 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 780 1270 0 0 {name=l55 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 780 1330 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 1300 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1040 1270 0 0 {name=l57 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1040 1330 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 1300 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1300 1270 0 0 {name=l63 sig_type=std_logic lab=gate7}
C {lab_pin.sym} 1300 1330 0 0 {name=l64 sig_type=std_logic lab=vss}
