v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @@VDD @@VSS @@ref @@rst_n @@clk8 div8"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -20 {}
T {@symname} -40 84 0 0 0.2 0.2 {}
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
B 5 -82.5 57.5 -77.5 62.5 {name=rst_n dir=in}
L 7 -80 60 -60 60 {}
T {rst_n} -55 54 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=clk8 dir=out}
L 7 60 0 80 0 {}
T {clk8} 55 -6 0 1 0.15 0.15 {}
