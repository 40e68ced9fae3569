v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 240 {}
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
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=q dir=out}
T {q} 55 -4 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=qb dir=out}
T {qb} 55 16 0 1 0.2 0.2 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=ot0 dir=in}
T {ot0} -55 96 0 0 0.2 0.2 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=ot1 dir=in}
T {ot1} -55 116 0 0 0.2 0.2 {}
L 4 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=ot2 dir=in}
T {ot2} -55 136 0 0 0.2 0.2 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=ot3 dir=in}
T {ot3} -55 156 0 0 0.2 0.2 {}
L 4 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=ot4 dir=in}
T {ot4} -55 176 0 0 0.2 0.2 {}
L 4 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=ot5 dir=in}
T {ot5} -55 196 0 0 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} -40 245 0 0 0.2 0.2 {}
