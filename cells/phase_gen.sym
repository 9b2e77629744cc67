v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -190 80 -190 {}
L 4 -80 190 80 190 {}
L 4 -80 -190 -80 190 {}
L 4 80 -190 80 190 {}
L 4 -100 -160 -80 -160 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=avdd dir=inout}
T {avdd} -75 -166 0 0 0.2 0.2 {}
L 4 -100 -120 -80 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=vss dir=inout}
T {vss} -75 -126 0 0 0.2 0.2 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=clk dir=in}
T {clk} -75 -86 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=clkb dir=in}
T {clkb} -75 -46 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=en dir=in}
T {en} -75 -6 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=enb dir=in}
T {enb} -75 34 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=pre dir=in}
T {pre} -75 74 0 0 0.2 0.2 {}
L 4 100 -160 80 -160 {}
B 5 97.5 -162.5 102.5 -157.5 {name=p1 dir=out}
T {p1} 75 -166 0 1 0.2 0.2 {}
L 4 100 -120 80 -120 {}
B 5 97.5 -122.5 102.5 -117.5 {name=p1b dir=out}
T {p1b} 75 -126 0 1 0.2 0.2 {}
L 4 100 -80 80 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=p1d dir=out}
T {p1d} 75 -86 0 1 0.2 0.2 {}
L 4 100 -40 80 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=p1db dir=out}
T {p1db} 75 -46 0 1 0.2 0.2 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=p2 dir=out}
T {p2} 75 -6 0 1 0.2 0.2 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=p2b dir=out}
T {p2b} 75 34 0 1 0.2 0.2 {}
L 4 100 80 80 80 {}
B 5 97.5 77.5 102.5 82.5 {name=p2d dir=out}
T {p2d} 75 74 0 1 0.2 0.2 {}
L 4 100 120 80 120 {}
B 5 97.5 117.5 102.5 122.5 {name=p2db dir=out}
T {p2db} 75 114 0 1 0.2 0.2 {}
T {------------------------------------------------------------------------
phase_gen.sym    Four-phase non-overlap clock generator
------------------------------------------------------------------------} -80 -270 0 0 0.15 0.15 {layer=13}
T {@symname} -60 -210 0 0 0.3 0.3 {}
T {@name} -60 195 0 0 0.2 0.2 {}
