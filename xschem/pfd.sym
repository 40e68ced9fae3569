v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 120 -80 120 -80 -20 {}
T {@symname} -40 125 0 0 0.3 0.3 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 4 -100 0 -80 0 {}
T {VDD} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 4 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ref dir=in}
L 4 -100 40 -80 40 {}
T {ref} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=fb dir=in}
L 4 -100 60 -80 60 {}
T {fb} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=en dir=in}
L 4 -100 80 -80 80 {}
T {en} -75 74 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=up dir=out}
L 4 80 0 100 0 {}
T {up} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=upb dir=out}
L 4 80 20 100 20 {}
T {upb} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=dn dir=out}
L 4 80 40 100 40 {}
T {dn} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=dnb dir=out}
L 4 80 60 100 60 {}
T {dnb} 75 54 0 1 0.2 0.2 {}
