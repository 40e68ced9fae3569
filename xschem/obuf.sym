v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 80 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
T {VDD} -55 -4 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
T {VSS} -55 16 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=in dir=in}
T {in} -55 36 0 0 0.2 0.2 {}
L 4 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=out dir=out}
T {out} 55 56 0 1 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} -40 85 0 0 0.2 0.2 {}
