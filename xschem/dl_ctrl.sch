v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=vctrl}
C {opin.sym} -400 -340 0 0 {name=p4 lab=vn}
C {opin.sym} -400 -320 0 0 {name=p5 lab=vp}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vn}
T {about 100 ohm: vn is vctrl at DC, starve-gate kicks stay off the filter} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=MNM l=0.26u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l3 sig_type=std_logic lab=vp}
C {lab_pin.sym} 270 30 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 0 0 0 {name=l5 sig_type=std_logic lab=vn}
C {lab_pin.sym} 270 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {half of a starving NMOS, in the same 2.5 um fingers} 290 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPM l=0.26u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 30 0 0 {name=l8 sig_type=std_logic lab=vp}
C {lab_pin.sym} 480 0 0 0 {name=l9 sig_type=std_logic lab=vp}
C {lab_pin.sym} 520 0 0 0 {name=l10 sig_type=std_logic lab=VDD}
T {about half of a starving PMOS: pull-up and pull-down currents of x within 10 % over the window} 540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 750 0 0 0 {name=CWN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 750 -30 0 0 {name=l11 sig_type=std_logic lab=vn}
C {lab_pin.sym} 750 30 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {vn wire along the line, 25 um} 790 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=CWP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1000 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {vp wire along the line, 25 um} 1040 -60 0 0 0.2 0.2 {}
