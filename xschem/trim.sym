v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 220 {}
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
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=t0 dir=in}
T {t0} -55 76 0 0 0.2 0.2 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=t1 dir=in}
T {t1} -55 96 0 0 0.2 0.2 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=t2 dir=in}
T {t2} -55 116 0 0 0.2 0.2 {}
L 4 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=t3 dir=in}
T {t3} -55 136 0 0 0.2 0.2 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=t4 dir=in}
T {t4} -55 156 0 0 0.2 0.2 {}
L 4 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=t5 dir=in}
T {t5} -55 176 0 0 0.2 0.2 {}
L 4 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=load dir=in}
T {load} -55 196 0 0 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} -40 225 0 0 0.2 0.2 {}
