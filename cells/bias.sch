v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
bias.sch    Switched 10 uA input and four cascode sinks
------------------------------------------------------------------------} -60 -260 0 0 0.4 0.4 {}
T {Input switch and reference stack} -60 170 0 0 0.4 0.4 {}
T {PMOS, full overdrive with
the pin near 2 V at ss} -40 352 0 0 0.2 0.2 {}
T {cascode diode} 220 352 0 0 0.2 0.2 {}
T {long for matching} 480 352 0 0 0.2 0.2 {}
T {Cascode sinks} -60 520 0 0 0.4 0.4 {}
T {matches MC0} -40 702 0 0 0.2 0.2 {}
T {matches MB0} 220 702 0 0 0.2 0.2 {}
T {matches MC0} 480 702 0 0 0.2 0.2 {}
T {matches MB0} 740 702 0 0 0.2 0.2 {}
T {matches MC0} 1000 702 0 0 0.2 0.2 {}
T {matches MB0} -40 932 0 0 0.2 0.2 {}
T {matches MC0} 220 932 0 0 0.2 0.2 {}
T {matches MB0} 480 932 0 0 0.2 0.2 {}
T {Power-down clamps} -60 1100 0 0 0.4 0.4 {}
T {rated length} -40 1282 0 0 0.2 0.2 {}
T {rated length} 220 1282 0 0 0.2 0.2 {}
T {holds stack1 at vss while
the gate line falls, which
would pull it under vss} 480 1282 0 0 0.2 0.2 {}
T {as MCL3} 740 1282 0 0 0.2 0.2 {}
T {as MCL3} 1000 1282 0 0 0.2 0.2 {}
T {as MCL3} -40 1512 0 0 0.2 0.2 {}
T {Wire loads} -60 1680 0 0 0.4 0.4 {}
T {TIA bias line holds} 520 2120 0 0 0.4 0.4 {}
T {0.5 pF to avdd keeps the en kick
on each TIA gate line under 20 mV at
wake, so the tail sees no more than avdd} 520 2360 0 0 0.2 0.2 {}
C {iopin.sym} -300 60 0 0 {name=p1 lab=avdd}
C {iopin.sym} -300 100 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 140 0 0 {name=p3 lab=ibias}
C {ipin.sym} -300 180 0 0 {name=p4 lab=en}
C {ipin.sym} -300 220 0 0 {name=p5 lab=enb}
C {opin.sym} -300 260 0 0 {name=p6 lab=ib_tia1}
C {opin.sym} -300 300 0 0 {name=p7 lab=ib_tia2}
C {opin.sym} -300 340 0 0 {name=p8 lab=ib_sub}
C {opin.sym} -300 380 0 0 {name=p9 lab=ib_mid}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 290 0 0 {name=MSW
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 320 0 1 {name=l1 sig_type=std_logic lab=cascode}
C {lab_pin.sym} -20 290 0 0 {name=l2 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 260 0 1 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 290 0 1 {name=l4 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 290 0 0 {name=MC0
l=1u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 260 0 1 {name=l5 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 240 290 0 0 {name=l6 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 280 320 0 1 {name=l7 sig_type=std_logic lab=gate}
C {lab_pin.sym} 280 290 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 290 0 0 {name=MB0
l=4u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 260 0 1 {name=l9 sig_type=std_logic lab=gate}
C {lab_pin.sym} 500 290 0 0 {name=l10 sig_type=std_logic lab=gate}
C {lab_pin.sym} 540 320 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 290 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=MC1
l=1u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 610 0 1 {name=l13 sig_type=std_logic lab=ib_tia1}
C {lab_pin.sym} -20 640 0 0 {name=l14 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 20 670 0 1 {name=l15 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 20 640 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 640 0 0 {name=MB1
l=4u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 610 0 1 {name=l17 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 240 640 0 0 {name=l18 sig_type=std_logic lab=gate}
C {lab_pin.sym} 280 670 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 640 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 640 0 0 {name=MC2
l=1u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 610 0 1 {name=l21 sig_type=std_logic lab=ib_tia2}
C {lab_pin.sym} 500 640 0 0 {name=l22 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 540 670 0 1 {name=l23 sig_type=std_logic lab=stack2}
C {lab_pin.sym} 540 640 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 640 0 0 {name=MB2
l=4u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 610 0 1 {name=l25 sig_type=std_logic lab=stack2}
C {lab_pin.sym} 760 640 0 0 {name=l26 sig_type=std_logic lab=gate}
C {lab_pin.sym} 800 670 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 640 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 640 0 0 {name=MC3
l=1u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 610 0 1 {name=l29 sig_type=std_logic lab=ib_sub}
C {lab_pin.sym} 1020 640 0 0 {name=l30 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 1060 670 0 1 {name=l31 sig_type=std_logic lab=stack3}
C {lab_pin.sym} 1060 640 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 870 0 0 {name=MB3
l=4u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 840 0 1 {name=l33 sig_type=std_logic lab=stack3}
C {lab_pin.sym} -20 870 0 0 {name=l34 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 900 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 870 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 870 0 0 {name=MC4
l=1u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 840 0 1 {name=l37 sig_type=std_logic lab=ib_mid}
C {lab_pin.sym} 240 870 0 0 {name=l38 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 280 900 0 1 {name=l39 sig_type=std_logic lab=stack4}
C {lab_pin.sym} 280 870 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 870 0 0 {name=MB4
l=4u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 840 0 1 {name=l41 sig_type=std_logic lab=stack4}
C {lab_pin.sym} 500 870 0 0 {name=l42 sig_type=std_logic lab=gate}
C {lab_pin.sym} 540 900 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 870 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1220 0 0 {name=MCL1
l=0.6u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1190 0 1 {name=l45 sig_type=std_logic lab=cascode}
C {lab_pin.sym} -20 1220 0 0 {name=l46 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1250 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1220 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1220 0 0 {name=MCL2
l=0.6u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 1190 0 1 {name=l49 sig_type=std_logic lab=gate}
C {lab_pin.sym} 240 1220 0 0 {name=l50 sig_type=std_logic lab=enb}
C {lab_pin.sym} 280 1250 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1220 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1220 0 0 {name=MCL3
l=0.6u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 1190 0 1 {name=l67 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 500 1220 0 0 {name=l68 sig_type=std_logic lab=enb}
C {lab_pin.sym} 540 1250 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1220 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1220 0 0 {name=MCL4
l=0.6u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 1190 0 1 {name=l71 sig_type=std_logic lab=stack2}
C {lab_pin.sym} 760 1220 0 0 {name=l72 sig_type=std_logic lab=enb}
C {lab_pin.sym} 800 1250 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1220 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1220 0 0 {name=MCL5
l=0.6u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1190 0 1 {name=l75 sig_type=std_logic lab=stack3}
C {lab_pin.sym} 1020 1220 0 0 {name=l76 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1060 1250 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1220 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1450 0 0 {name=MCL6
l=0.6u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1420 0 1 {name=l79 sig_type=std_logic lab=stack4}
C {lab_pin.sym} -20 1450 0 0 {name=l80 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1480 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1450 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l53 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 1830 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 1800 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 260 1770 0 0 {name=l55 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 260 1830 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 1800 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 520 1770 0 0 {name=l57 sig_type=std_logic lab=gate}
C {lab_pin.sym} 520 1830 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 1800 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 780 1770 0 0 {name=l59 sig_type=std_logic lab=ib_tia1}
C {lab_pin.sym} 780 1830 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 1800 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1040 1770 0 0 {name=l61 sig_type=std_logic lab=ib_tia2}
C {lab_pin.sym} 1040 1830 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2030 0 0 {name=CW6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 2000 0 0 {name=l63 sig_type=std_logic lab=ib_sub}
C {lab_pin.sym} 0 2060 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 2030 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 260 2000 0 0 {name=l65 sig_type=std_logic lab=ib_mid}
C {lab_pin.sym} 260 2060 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 2250 0 0 {name=CH1
model=cap_cmim
w=18.3u
l=18.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 780 2220 0 0 {name=l83 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 780 2280 0 0 {name=l84 sig_type=std_logic lab=ib_tia1}
C {sg13g2_pr/cap_cmim.sym} 1040 2250 0 0 {name=CH2
model=cap_cmim
w=18.3u
l=18.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1040 2220 0 0 {name=l85 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1040 2280 0 0 {name=l86 sig_type=std_logic lab=ib_tia2}
