v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=s0 dir=in}
L 4 -80 -50 -60 -50 {}
T {s0} -55 -56 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=s1 dir=in}
L 4 -80 -30 -60 -30 {}
T {s1} -55 -36 0 0 0.15 0.15 {}
B 5 77.5 -52.5 82.5 -47.5 {name=d0 dir=out}
L 4 60 -50 80 -50 {}
T {d0} 55 -56 0 1 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=d1 dir=out}
L 4 60 -30 80 -30 {}
T {d1} 55 -36 0 1 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=d2 dir=out}
L 4 60 -10 80 -10 {}
T {d2} 55 -16 0 1 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=d3 dir=out}
L 4 60 10 80 10 {}
T {d3} 55 4 0 1 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=vdd dir=inout}
L 4 60 30 80 30 {}
T {vdd} 55 24 0 1 0.15 0.15 {}
B 5 77.5 47.5 82.5 52.5 {name=vss dir=inout}
L 4 60 50 80 50 {}
T {vss} 55 44 0 1 0.15 0.15 {}
T {dline_dec} -50 -90 0 0 0.2 0.2 {}
T {@name} -50 75 0 0 0.2 0.2 {}
