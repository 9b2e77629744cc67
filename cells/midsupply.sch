v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
midsupply.sch    Vdd/2 reference, vcm buffer and vcmx driver
------------------------------------------------------------------------} -60 -260 0 0 0.4 0.4 {}
T {Bias} -60 170 0 0 0.4 0.4 {}
T {10 uA diode, unit
of every mirror} -40 352 0 0 0.2 0.2 {}
T {5 uA into the
NMOS diode} 220 352 0 0 0.2 0.2 {}
T {NMOS diode, 5 uA} 480 352 0 0 0.2 0.2 {}
T {Divider} -60 520 0 0 0.4 0.4 {}
T {wide, so its drop
skews vref under 0.2 mV} -40 702 0 0 0.2 0.2 {}
T {1 MOhm, only the
ratio matters} 220 702 0 0 0.2 0.2 {}
T {matches RT} 480 702 0 0 0.2 0.2 {}
T {0.5 pF, holds vref against
the Cgs of M1} 740 702 0 0 0.2 0.2 {}
T {vcm amplifier} -60 870 0 0 0.4 0.4 {}
T {10 uA tail} -40 1052 0 0 0.2 0.2 {}
T {weak inversion,
high gm for its offset} 220 1052 0 0 0.2 0.2 {}
T {matches M1} 480 1052 0 0 0.2 0.2 {}
T {long, low lambda across
the mirror to drive gap} 740 1052 0 0 0.2 0.2 {}
T {matches M3} 1000 1052 0 0 0.2 0.2 {}
T {32 pF, dominant pole, and a
slew under that of vcm at
wake; PMOS to avdd, since
drive sits low} -40 1282 0 0 0.2 0.2 {}
T {vcm follower} -60 1450 0 0 0.4 0.4 {}
T {30 uA source, 3 units} -40 1632 0 0 0.2 0.2 {}
T {own well, sinks the
subtracter leg and kicks} 220 1632 0 0 0.2 0.2 {}
T {20 pF, quiet vcm; to vss
alone, since vcm decays
slowly in sleep} 480 1632 0 0 0.2 0.2 {}
T {Replica loop amplifier} -60 1800 0 0 0.4 0.4 {}
T {5 uA tail} -40 1982 0 0 0.2 0.2 {}
T {NMOS pair for an output
near avdd - 1 V, 160 um2
for its offset} 220 1982 0 0 0.2 0.2 {}
T {matches ML1} 480 1982 0 0 0.2 0.2 {}
T {mirror load} 740 1982 0 0 0.2 0.2 {}
T {matches ML3} 1000 1982 0 0 0.2 0.2 {}
T {2 pF, single pole
near 1 MHz} -40 2212 0 0 0.2 0.2 {}
T {0.5 pF, holds replica_mirror
under avdd when replica
jumps at wake} 220 2212 0 0 0.2 0.2 {}
T {Gate chain of the vcmx driver} -60 2380 0 0 0.4 0.4 {}
T {about 10 uA, trimmed
by the replica loop} -40 2562 0 0 0.2 0.2 {}
T {one driver unit} 220 2562 0 0 0.2 0.2 {}
T {one driver unit, own well} 480 2562 0 0 0.2 0.2 {}
T {10 uA} 740 2562 0 0 0.2 0.2 {}
T {6 pF, holds the gate
through a kick} -40 2792 0 0 0.2 0.2 {}
T {6 pF, as CGN, to avdd
because gate_p sits low} 220 2792 0 0 0.2 0.2 {}
T {Gate chain and output of the replica} -60 2960 0 0 0.4 0.4 {}
T {matches MSA} -40 3142 0 0 0.2 0.2 {}
T {matches MDNA} 220 3142 0 0 0.2 0.2 {}
T {matches MDPA} 480 3142 0 0 0.2 0.2 {}
T {matches MNSA} 740 3142 0 0 0.2 0.2 {}
T {1.3 pF, slows the first rise
of replica, whose kick would
lift replica_mirror over avdd} 1000 3142 0 0 0.2 0.2 {}
T {one driver unit with
the drain bias of MON} -40 3372 0 0 0.2 0.2 {}
T {one unit, as MOP} 220 3372 0 0 0.2 0.2 {}
T {0.5 pF} 480 3372 0 0 0.2 0.2 {}
T {1.3 pF to avdd, holds
replica_gate_p as vcm
dips at wake} 740 3372 0 0 0.2 0.2 {}
T {vcmx driver} -60 3540 0 0 0.4 0.4 {}
T {6 units, 60 uA, pulls
up after a negative kick} -40 3722 0 0 0.2 0.2 {}
T {6 units in own well,
sinks the 20.6 pC kick} 220 3722 0 0 0.2 0.2 {}
T {15 pF in two units, with
the plates holds a kick
to 0.4 V} 480 3722 0 0 0.2 0.2 {}
T {Power-down clamps} -60 3890 0 0 0.4 0.4 {}
T {rated length} -40 4072 0 0 0.2 0.2 {}
T {rated length} 220 4072 0 0 0.2 0.2 {}
T {rated length} 480 4072 0 0 0.2 0.2 {}
T {to vss, so vcm starts
low at every wake} 740 4072 0 0 0.2 0.2 {}
T {rated length} 1000 4072 0 0 0.2 0.2 {}
T {rated length} -40 4302 0 0 0.2 0.2 {}
T {rated length} 220 4302 0 0 0.2 0.2 {}
T {to vss, so no drain of
MDPA rises above its
well at either edge} 480 4302 0 0 0.2 0.2 {}
T {rated length} 740 4302 0 0 0.2 0.2 {}
T {as MC8} 1000 4302 0 0 0.2 0.2 {}
T {Wire loads} -60 4470 0 0 0.4 0.4 {}
C {iopin.sym} -300 60 0 0 {name=p1 lab=avdd}
C {iopin.sym} -300 100 0 0 {name=p2 lab=vss}
C {opin.sym} -300 140 0 0 {name=p3 lab=vcm}
C {opin.sym} -300 180 0 0 {name=p4 lab=vcmx}
C {iopin.sym} -300 220 0 0 {name=p5 lab=ibias}
C {ipin.sym} -300 260 0 0 {name=p6 lab=en}
C {ipin.sym} -300 300 0 0 {name=p7 lab=enb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 290 0 0 {name=MB
l=1u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 320 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 290 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 260 0 1 {name=l3 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 290 0 1 {name=l4 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 290 0 0 {name=MBN
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 320 0 1 {name=l5 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 240 290 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 260 0 1 {name=l7 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 280 290 0 1 {name=l8 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 290 0 0 {name=MNB
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 260 0 1 {name=l9 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 500 290 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 540 320 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 290 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=MDS
l=0.5u
w=25u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 670 0 1 {name=l13 sig_type=std_logic lab=divider_top}
C {lab_pin.sym} -20 640 0 0 {name=l14 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 610 0 1 {name=l15 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 640 0 1 {name=l16 sig_type=std_logic lab=avdd}
C {sg13g2_pr/rhigh.sym} 260 640 0 0 {name=RT
w=0.5u
l=338u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 610 0 0 {name=l17 sig_type=std_logic lab=divider_top}
C {lab_pin.sym} 260 670 0 0 {name=l18 sig_type=std_logic lab=vref}
C {sg13g2_pr/rhigh.sym} 520 640 0 0 {name=RB
w=0.5u
l=338u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 610 0 0 {name=l19 sig_type=std_logic lab=vref}
C {lab_pin.sym} 520 670 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 640 0 0 {name=CREF
model=cap_cmim
w=18.3u
l=18.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 780 610 0 0 {name=l21 sig_type=std_logic lab=vref}
C {lab_pin.sym} 780 670 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 990 0 0 {name=MT
l=1u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1020 0 1 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 990 0 0 {name=l24 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 960 0 1 {name=l25 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 990 0 1 {name=l26 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 990 0 0 {name=M1
l=2u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 1020 0 1 {name=l27 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 240 990 0 0 {name=l28 sig_type=std_logic lab=vref}
C {lab_pin.sym} 280 960 0 1 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 990 0 1 {name=l30 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 990 0 0 {name=M2
l=2u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 1020 0 1 {name=l31 sig_type=std_logic lab=drive}
C {lab_pin.sym} 500 990 0 0 {name=l32 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 540 960 0 1 {name=l33 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 990 0 1 {name=l34 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 990 0 0 {name=M3
l=8u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 960 0 1 {name=l35 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 760 990 0 0 {name=l36 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 800 1020 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 990 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 990 0 0 {name=M4
l=8u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 960 0 1 {name=l39 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1020 990 0 0 {name=l40 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1060 1020 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 990 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1220 0 0 {name=CC
l=10u
w=10u
ng=1
m=74
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1190 0 1 {name=l199 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 1220 0 0 {name=l200 sig_type=std_logic lab=drive}
C {lab_pin.sym} 20 1250 0 1 {name=l201 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 1220 0 1 {name=l202 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1570 0 0 {name=MFS
l=1u
w=8u
ng=1
m=3
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1600 0 1 {name=l45 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -20 1570 0 0 {name=l46 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 1540 0 1 {name=l47 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 1570 0 1 {name=l48 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1570 0 0 {name=MF
l=0.5u
w=20u
ng=2
m=3
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 1600 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 1570 0 0 {name=l50 sig_type=std_logic lab=drive}
C {lab_pin.sym} 280 1540 0 1 {name=l51 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 280 1570 0 1 {name=l52 sig_type=std_logic lab=vcm}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1570 0 0 {name=CD
l=10u
w=10u
ng=1
m=48
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 1540 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1570 0 0 {name=l204 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 540 1600 0 1 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1570 0 1 {name=l206 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1920 0 0 {name=ML0
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1890 0 1 {name=l55 sig_type=std_logic lab=replica_tail}
C {lab_pin.sym} -20 1920 0 0 {name=l56 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 1950 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1920 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1920 0 0 {name=ML1
l=4u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 1890 0 1 {name=l59 sig_type=std_logic lab=replica_mirror}
C {lab_pin.sym} 240 1920 0 0 {name=l60 sig_type=std_logic lab=replica}
C {lab_pin.sym} 280 1950 0 1 {name=l61 sig_type=std_logic lab=replica_tail}
C {lab_pin.sym} 280 1920 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1920 0 0 {name=ML2
l=4u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 1890 0 1 {name=l63 sig_type=std_logic lab=control}
C {lab_pin.sym} 500 1920 0 0 {name=l64 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 540 1950 0 1 {name=l65 sig_type=std_logic lab=replica_tail}
C {lab_pin.sym} 540 1920 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1920 0 0 {name=ML3
l=2u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 1950 0 1 {name=l67 sig_type=std_logic lab=replica_mirror}
C {lab_pin.sym} 760 1920 0 0 {name=l68 sig_type=std_logic lab=replica_mirror}
C {lab_pin.sym} 800 1890 0 1 {name=l69 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 800 1920 0 1 {name=l70 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1920 0 0 {name=ML4
l=2u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1950 0 1 {name=l71 sig_type=std_logic lab=control}
C {lab_pin.sym} 1020 1920 0 0 {name=l72 sig_type=std_logic lab=replica_mirror}
C {lab_pin.sym} 1060 1890 0 1 {name=l73 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1060 1920 0 1 {name=l74 sig_type=std_logic lab=avdd}
C {sg13g2_pr/cap_cmim.sym} 0 2150 0 0 {name=CP
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 2120 0 0 {name=l75 sig_type=std_logic lab=control}
C {lab_pin.sym} 0 2180 0 0 {name=l76 sig_type=std_logic lab=avdd}
C {sg13g2_pr/cap_cmim.sym} 260 2150 0 0 {name=CM
model=cap_cmim
w=18.3u
l=18.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 260 2120 0 0 {name=l233 sig_type=std_logic lab=replica_mirror}
C {lab_pin.sym} 260 2180 0 0 {name=l234 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2500 0 0 {name=MSA
l=1u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2530 0 1 {name=l77 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} -20 2500 0 0 {name=l78 sig_type=std_logic lab=control}
C {lab_pin.sym} 20 2470 0 1 {name=l79 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 2500 0 1 {name=l80 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 2500 0 0 {name=MDNA
l=1u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 2470 0 1 {name=l81 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 240 2500 0 0 {name=l82 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 280 2530 0 1 {name=l83 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 280 2500 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2500 0 0 {name=MDPA
l=0.5u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 2530 0 1 {name=l85 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 500 2500 0 0 {name=l86 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 540 2470 0 1 {name=l87 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 540 2500 0 1 {name=l88 sig_type=std_logic lab=vcm}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 2500 0 0 {name=MNSA
l=1u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 2470 0 1 {name=l89 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 760 2500 0 0 {name=l90 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 800 2530 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 2500 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2730 0 0 {name=CGN
l=10u
w=10u
ng=1
m=14
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2700 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 2730 0 0 {name=l212 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 20 2760 0 1 {name=l213 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2730 0 1 {name=l214 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 2730 0 0 {name=CGP
l=10u
w=10u
ng=1
m=14
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 2700 0 1 {name=l215 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 240 2730 0 0 {name=l216 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 280 2760 0 1 {name=l217 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 280 2730 0 1 {name=l218 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3080 0 0 {name=MSB
l=1u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 3110 0 1 {name=l101 sig_type=std_logic lab=replica_gate_n}
C {lab_pin.sym} -20 3080 0 0 {name=l102 sig_type=std_logic lab=control}
C {lab_pin.sym} 20 3050 0 1 {name=l103 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 3080 0 1 {name=l104 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 3080 0 0 {name=MDNB
l=1u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 3050 0 1 {name=l105 sig_type=std_logic lab=replica_gate_n}
C {lab_pin.sym} 240 3080 0 0 {name=l106 sig_type=std_logic lab=replica_gate_n}
C {lab_pin.sym} 280 3110 0 1 {name=l107 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 280 3080 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 3080 0 0 {name=MDPB
l=0.5u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 3110 0 1 {name=l109 sig_type=std_logic lab=replica_gate_p}
C {lab_pin.sym} 500 3080 0 0 {name=l110 sig_type=std_logic lab=replica_gate_p}
C {lab_pin.sym} 540 3050 0 1 {name=l111 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 540 3080 0 1 {name=l112 sig_type=std_logic lab=vcm}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 3080 0 0 {name=MNSB
l=1u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 3050 0 1 {name=l113 sig_type=std_logic lab=replica_gate_p}
C {lab_pin.sym} 760 3080 0 0 {name=l114 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 800 3110 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 3080 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 3080 0 0 {name=CGRN
l=10u
w=10u
ng=1
m=3
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 3050 0 1 {name=l229 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 3080 0 0 {name=l230 sig_type=std_logic lab=replica_gate_n}
C {lab_pin.sym} 1060 3110 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 3080 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3310 0 0 {name=MRN
l=1u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 3280 0 1 {name=l121 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 3310 0 0 {name=l122 sig_type=std_logic lab=replica_gate_n}
C {lab_pin.sym} 20 3340 0 1 {name=l123 sig_type=std_logic lab=replica}
C {lab_pin.sym} 20 3310 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 3310 0 0 {name=MRP
l=0.5u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 3340 0 1 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 3310 0 0 {name=l126 sig_type=std_logic lab=replica_gate_p}
C {lab_pin.sym} 280 3280 0 1 {name=l127 sig_type=std_logic lab=replica}
C {lab_pin.sym} 280 3310 0 1 {name=l128 sig_type=std_logic lab=replica}
C {sg13g2_pr/cap_cmim.sym} 520 3310 0 0 {name=CR
model=cap_cmim
w=18.3u
l=18.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 520 3280 0 0 {name=l129 sig_type=std_logic lab=replica}
C {lab_pin.sym} 520 3340 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 3310 0 0 {name=CGRP
l=10u
w=10u
ng=1
m=3
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 3280 0 1 {name=l235 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 760 3310 0 0 {name=l236 sig_type=std_logic lab=replica_gate_p}
C {lab_pin.sym} 800 3340 0 1 {name=l237 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 800 3310 0 1 {name=l238 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3660 0 0 {name=MON
l=1u
w=40u
ng=4
m=6
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 3630 0 1 {name=l131 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 3660 0 0 {name=l132 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 20 3690 0 1 {name=l133 sig_type=std_logic lab=vcmx}
C {lab_pin.sym} 20 3660 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 3660 0 0 {name=MOP
l=0.5u
w=20u
ng=2
m=6
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 3690 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 3660 0 0 {name=l136 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 280 3630 0 1 {name=l137 sig_type=std_logic lab=vcmx}
C {lab_pin.sym} 280 3660 0 1 {name=l138 sig_type=std_logic lab=vcmx}
C {sg13g2_pr/cap_cmim.sym} 520 3660 0 0 {name=CX
model=cap_cmim
w=70.7u
l=70.7u
m=2
spiceprefix=X
}
C {lab_pin.sym} 520 3630 0 0 {name=l219 sig_type=std_logic lab=vcmx}
C {lab_pin.sym} 520 3690 0 0 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4010 0 0 {name=MC1
l=0.5u
w=1.25u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 4040 0 1 {name=l141 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 4010 0 0 {name=l142 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 3980 0 1 {name=l143 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 4010 0 1 {name=l144 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 4010 0 0 {name=MC2
l=0.6u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 3980 0 1 {name=l145 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 240 4010 0 0 {name=l146 sig_type=std_logic lab=enb}
C {lab_pin.sym} 280 4040 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 4010 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 4010 0 0 {name=MC3
l=0.6u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 3980 0 1 {name=l149 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 500 4010 0 0 {name=l150 sig_type=std_logic lab=enb}
C {lab_pin.sym} 540 4040 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 4010 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 4010 0 0 {name=MC4
l=0.6u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 3980 0 1 {name=l153 sig_type=std_logic lab=drive}
C {lab_pin.sym} 760 4010 0 0 {name=l154 sig_type=std_logic lab=enb}
C {lab_pin.sym} 800 4040 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 4010 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 4010 0 0 {name=MC5
l=0.5u
w=1.25u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 4040 0 1 {name=l157 sig_type=std_logic lab=replica_mirror}
C {lab_pin.sym} 1020 4010 0 0 {name=l158 sig_type=std_logic lab=en}
C {lab_pin.sym} 1060 3980 0 1 {name=l159 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1060 4010 0 1 {name=l160 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4240 0 0 {name=MC6
l=0.5u
w=1.25u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 4270 0 1 {name=l161 sig_type=std_logic lab=control}
C {lab_pin.sym} -20 4240 0 0 {name=l162 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 4210 0 1 {name=l163 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 4240 0 1 {name=l164 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 4240 0 0 {name=MC7
l=0.6u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 4210 0 1 {name=l165 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 240 4240 0 0 {name=l166 sig_type=std_logic lab=enb}
C {lab_pin.sym} 280 4270 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 4240 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 4240 0 0 {name=MC8
l=0.6u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 4210 0 1 {name=l221 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 500 4240 0 0 {name=l222 sig_type=std_logic lab=enb}
C {lab_pin.sym} 540 4270 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 4240 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 4240 0 0 {name=MC9
l=0.6u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 4210 0 1 {name=l173 sig_type=std_logic lab=replica_gate_n}
C {lab_pin.sym} 760 4240 0 0 {name=l174 sig_type=std_logic lab=enb}
C {lab_pin.sym} 800 4270 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 4240 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 4240 0 0 {name=MC10
l=0.6u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 4210 0 1 {name=l225 sig_type=std_logic lab=replica_gate_p}
C {lab_pin.sym} 1020 4240 0 0 {name=l226 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1060 4270 0 1 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 4240 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 4590 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 4560 0 0 {name=l181 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 0 4620 0 0 {name=l182 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 4590 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 260 4560 0 0 {name=l183 sig_type=std_logic lab=vcmx}
C {lab_pin.sym} 260 4620 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 4590 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 520 4560 0 0 {name=l185 sig_type=std_logic lab=vref}
C {lab_pin.sym} 520 4620 0 0 {name=l186 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 4590 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 780 4560 0 0 {name=l187 sig_type=std_logic lab=drive}
C {lab_pin.sym} 780 4620 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 4590 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1040 4560 0 0 {name=l189 sig_type=std_logic lab=control}
C {lab_pin.sym} 1040 4620 0 0 {name=l190 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 4820 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 4790 0 0 {name=l191 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 0 4850 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 4820 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 260 4790 0 0 {name=l193 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 260 4850 0 0 {name=l194 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 4820 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 520 4790 0 0 {name=l195 sig_type=std_logic lab=replica}
C {lab_pin.sym} 520 4850 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 4820 0 0 {name=CW9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 780 4790 0 0 {name=l197 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 780 4850 0 0 {name=l198 sig_type=std_logic lab=vss}
