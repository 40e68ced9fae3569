v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 100 -80 100 -80 -20 {}
T {@symname} -40 105 0 0 0.3 0.3 {}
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
B 5 -102.5 57.5 -97.5 62.5 {name=run dir=in}
L 4 -100 60 -80 60 {}
T {run} -75 54 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=run_line dir=out}
L 4 80 0 100 0 {}
T {run_line} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=en_pfd dir=out}
L 4 80 20 100 20 {}
T {en_pfd} 75 14 0 1 0.2 0.2 {}
