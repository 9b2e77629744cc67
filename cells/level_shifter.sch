v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
level_shifter.sch    1.2 V logic to avdd level shifter
------------------------------------------------------------------------} -60 -260 0 0 0.4 0.4 {}
T {Input inverter on dvdd} -60 170 0 0 0.4 0.4 {}
T {wide, about 0.3 V of
overdrive at 1.08 V} -40 352 0 0 0.2 0.2 {}
T {narrow, a slower inb edge
keeps x above vss} 220 352 0 0 0.2 0.2 {}
T {Cross-coupled stage} -60 400 0 0 0.4 0.4 {}
T {must beat MP1 at 1.08 V,
ss, -40 C} -40 582 0 0 0.2 0.2 {}
T {narrow and long, a weak
pull-up with little gate charge} 480 582 0 0 0.2 0.2 {}
T {Output buffers} -60 630 0 0 0.4 0.4 {}
T {weak and long, about 1 ns
edges into the output stage} -40 812 0 0 0.2 0.2 {}
T {strong, holds enb against
its coupling to en} 480 812 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 520 0 0 {name=CX
model=cap_cmim
w=3u
l=3u
m=1
spiceprefix=X}
C {lab_pin.sym} 1040 490 0 0 {name=l65 sig_type=std_logic lab=x}
C {lab_pin.sym} 1040 550 0 0 {name=l66 sig_type=std_logic lab=vss}
T {hold x and xb within the
rails at the input edges} 1000 582 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 520 0 0 {name=CXB
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l67 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1300 550 0 0 {name=l68 sig_type=std_logic lab=vss}
T {Wire loads} -60 860 0 0 0.4 0.4 {}
C {iopin.sym} -300 60 0 0 {name=p1 lab=dvdd}
C {iopin.sym} -300 100 0 0 {name=p2 lab=avdd}
C {iopin.sym} -300 140 0 0 {name=p3 lab=vss}
C {ipin.sym} -300 180 0 0 {name=p4 lab=in}
C {opin.sym} -300 220 0 0 {name=p5 lab=out}
C {opin.sym} -300 260 0 0 {name=p6 lab=outb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 290 0 0 {name=MPI
l=0.5u
w=2.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 320 0 1 {name=l1 sig_type=std_logic lab=inb}
C {lab_pin.sym} -20 290 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 260 0 1 {name=l3 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 20 290 0 1 {name=l4 sig_type=std_logic lab=dvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 290 0 0 {name=MNI
l=0.6u
w=0.65u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 260 0 1 {name=l5 sig_type=std_logic lab=inb}
C {lab_pin.sym} 240 290 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 280 320 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 290 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MN1
l=0.6u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 490 0 1 {name=l9 sig_type=std_logic lab=xb}
C {lab_pin.sym} -20 520 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 550 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 520 0 0 {name=MN2
l=0.6u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 490 0 1 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} 240 520 0 0 {name=l14 sig_type=std_logic lab=inb}
C {lab_pin.sym} 280 550 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 520 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 520 0 0 {name=MP1
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 550 0 1 {name=l17 sig_type=std_logic lab=xb}
C {lab_pin.sym} 500 520 0 0 {name=l18 sig_type=std_logic lab=x}
C {lab_pin.sym} 540 490 0 1 {name=l19 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 520 0 1 {name=l20 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 520 0 0 {name=MP2
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 550 0 1 {name=l21 sig_type=std_logic lab=x}
C {lab_pin.sym} 760 520 0 0 {name=l22 sig_type=std_logic lab=xb}
C {lab_pin.sym} 800 490 0 1 {name=l23 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 800 520 0 1 {name=l24 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 750 0 0 {name=MPA
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 780 0 1 {name=l25 sig_type=std_logic lab=xi}
C {lab_pin.sym} -20 750 0 0 {name=l26 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 720 0 1 {name=l27 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 750 0 1 {name=l28 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 750 0 0 {name=MNA
l=1.2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 720 0 1 {name=l29 sig_type=std_logic lab=xi}
C {lab_pin.sym} 240 750 0 0 {name=l30 sig_type=std_logic lab=x}
C {lab_pin.sym} 280 780 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 750 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 750 0 0 {name=MPO
l=0.5u
w=12.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 780 0 1 {name=l33 sig_type=std_logic lab=out}
C {lab_pin.sym} 500 750 0 0 {name=l34 sig_type=std_logic lab=xi}
C {lab_pin.sym} 540 720 0 1 {name=l35 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 750 0 1 {name=l36 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 750 0 0 {name=MNO
l=0.6u
w=5.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 720 0 1 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} 760 750 0 0 {name=l38 sig_type=std_logic lab=xi}
C {lab_pin.sym} 800 780 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 750 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 750 0 0 {name=MPB
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 780 0 1 {name=l41 sig_type=std_logic lab=xbi}
C {lab_pin.sym} 1020 750 0 0 {name=l42 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1060 720 0 1 {name=l43 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1060 750 0 1 {name=l44 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 750 0 0 {name=MNB
l=1.2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 720 0 1 {name=l45 sig_type=std_logic lab=xbi}
C {lab_pin.sym} 1280 750 0 0 {name=l46 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1320 780 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 750 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 750 0 0 {name=MPOB
l=0.5u
w=12.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 780 0 1 {name=l49 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1540 750 0 0 {name=l50 sig_type=std_logic lab=xbi}
C {lab_pin.sym} 1580 720 0 1 {name=l51 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1580 750 0 1 {name=l52 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 750 0 0 {name=MNOB
l=0.6u
w=5.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1840 720 0 1 {name=l53 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1800 750 0 0 {name=l54 sig_type=std_logic lab=xbi}
C {lab_pin.sym} 1840 780 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 750 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 980 0 0 {name=CWX model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 950 0 0 {name=l57 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 1010 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 980 0 0 {name=CWXB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 950 0 0 {name=l59 sig_type=std_logic lab=xb}
C {lab_pin.sym} 260 1010 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 980 0 0 {name=CWO model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 520 950 0 0 {name=l61 sig_type=std_logic lab=out}
C {lab_pin.sym} 520 1010 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 980 0 0 {name=CWOB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 780 950 0 0 {name=l63 sig_type=std_logic lab=outb}
C {lab_pin.sym} 780 1010 0 0 {name=l64 sig_type=std_logic lab=vss}
