v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @@VDD @@VSS @@ref @@tap8 @@en_pfd @@tap3 @@tap5 @@early @@late @@harm lockdet"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 140 {}
L 4 60 140 -60 140 {}
L 4 -60 140 -60 -20 {}
T {@symname} -40 144 0 0 0.2 0.2 {}
T {@name} -40 -36 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
L 7 -80 0 -60 0 {}
T {VDD} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
L 7 -80 20 -60 20 {}
T {VSS} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ref dir=in}
L 7 -80 40 -60 40 {}
T {ref} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=tap8 dir=in}
L 7 -80 60 -60 60 {}
T {tap8} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=en_pfd dir=in}
L 7 -80 80 -60 80 {}
T {en_pfd} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=tap3 dir=in}
L 7 -80 100 -60 100 {}
T {tap3} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=tap5 dir=in}
L 7 -80 120 -60 120 {}
T {tap5} -55 114 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=early dir=out}
L 7 60 0 80 0 {}
T {early} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=late dir=out}
L 7 60 20 80 20 {}
T {late} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=harm dir=out}
L 7 60 40 80 40 {}
T {harm} 55 34 0 1 0.15 0.15 {}
