v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 140 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
T {VDD} -55 -4 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
T {VSS} -55 16 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=clk dir=in}
T {clk} -55 36 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=inp dir=in}
T {inp} -55 56 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=inn dir=in}
T {inn} -55 76 0 0 0.2 0.2 {}
L 4 60 100 80 100 {}
B 5 77.5 97.5 82.5 102.5 {name=q dir=out}
T {q} 55 96 0 1 0.2 0.2 {}
L 4 60 120 80 120 {}
B 5 77.5 117.5 82.5 122.5 {name=qb dir=out}
T {qb} 55 116 0 1 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} -40 145 0 0 0.2 0.2 {}
