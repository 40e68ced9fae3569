v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 260 -80 260 -80 -20 {}
T {@symname} -40 265 0 0 0.3 0.3 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 4 -100 0 -80 0 {}
T {VDD} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 4 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=in dir=in}
L 4 -100 40 -80 40 {}
T {in} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=en dir=in}
L 4 -100 60 -80 60 {}
T {en} -75 54 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
L 4 80 0 100 0 {}
T {out} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vn dir=in}
L 4 -100 80 -80 80 {}
T {vn} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vp dir=in}
L 4 -100 100 -80 100 {}
T {vp} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=t1 dir=in}
L 4 -100 120 -80 120 {}
T {t1} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=t2 dir=in}
L 4 -100 140 -80 140 {}
T {t2} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=t3 dir=in}
L 4 -100 160 -80 160 {}
T {t3} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=t4 dir=in}
L 4 -100 180 -80 180 {}
T {t4} -75 174 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=t5 dir=in}
L 4 -100 200 -80 200 {}
T {t5} -75 194 0 0 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=t6 dir=in}
L 4 -100 220 -80 220 {}
T {t6} -75 214 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=t7 dir=in}
L 4 -100 240 -80 240 {}
T {t7} -75 234 0 0 0.2 0.2 {}
