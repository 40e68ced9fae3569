v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 140 -80 140 -80 -20 {}
T {@symname} -40 145 0 0 0.3 0.3 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 4 -100 0 -80 0 {}
T {VDD} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 4 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=b0 dir=in}
L 4 -100 40 -80 40 {}
T {b0} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=b1 dir=in}
L 4 -100 60 -80 60 {}
T {b1} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=b2 dir=in}
L 4 -100 80 -80 80 {}
T {b2} -75 74 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=t1 dir=out}
L 4 80 0 100 0 {}
T {t1} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=t2 dir=out}
L 4 80 20 100 20 {}
T {t2} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=t3 dir=out}
L 4 80 40 100 40 {}
T {t3} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=t4 dir=out}
L 4 80 60 100 60 {}
T {t4} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=t5 dir=out}
L 4 80 80 100 80 {}
T {t5} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=t6 dir=out}
L 4 80 100 100 100 {}
T {t6} 75 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=t7 dir=out}
L 4 80 120 100 120 {}
T {t7} 75 114 0 1 0.2 0.2 {}
