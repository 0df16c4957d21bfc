v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=GP dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=GN dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=DP dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=DN dir=out}
B 5 77.5 17.5 82.5 22.5 {name=SP dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=SN dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=CLAMP dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
T {GP} -55 -47.5 0 0 0.2 0.2 {}
T {GN} -55 -27.5 0 0 0.2 0.2 {}
T {DP} 55 -47.5 0 1 0.2 0.2 {}
T {DN} 55 -27.5 0 1 0.2 0.2 {}
T {SP} 55 12.5 0 1 0.2 0.2 {}
T {SN} 55 32.5 0 1 0.2 0.2 {}
T {CLAMP} -55 12.5 0 0 0.2 0.2 {}
T {VSS} -55 32.5 0 0 0.2 0.2 {}
T {@symname} -30 -5 0 0 0.25 0.25 {}
T {@name} -60 -80 0 0 0.2 0.2 {}
