v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 -60 90 60 90 {}
L 4 -60 -90 -60 90 {}
L 4 60 -90 60 90 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=a0 dir=in}
L 4 -80 -70 -60 -70 {}
T {a0} -55 -76 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=a1 dir=in}
L 4 -80 -50 -60 -50 {}
T {a1} -55 -56 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=a2 dir=in}
L 4 -80 -30 -60 -30 {}
T {a2} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=a3 dir=in}
L 4 -80 -10 -60 -10 {}
T {a3} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=d0 dir=in}
L 4 -80 10 -60 10 {}
T {d0} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=d1 dir=in}
L 4 -80 30 -60 30 {}
T {d1} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=d2 dir=in}
L 4 -80 50 -60 50 {}
T {d2} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=d3 dir=in}
L 4 -80 70 -60 70 {}
T {d3} -55 64 0 0 0.15 0.15 {}
B 5 77.5 -72.5 82.5 -67.5 {name=y dir=out}
L 4 60 -70 80 -70 {}
T {y} 55 -76 0 1 0.15 0.15 {}
B 5 77.5 -52.5 82.5 -47.5 {name=vdd dir=inout}
L 4 60 -50 80 -50 {}
T {vdd} 55 -56 0 1 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=vss dir=inout}
L 4 60 -30 80 -30 {}
T {vss} 55 -36 0 1 0.15 0.15 {}
T {dline_mux4} -50 -110 0 0 0.2 0.2 {}
T {@name} -50 95 0 0 0.2 0.2 {}
