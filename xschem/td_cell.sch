v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=in}
C {opin.sym} -400 -340 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l4 sig_type=std_logic lab=mid}
T {Lmin, 2x Wn: equal edges} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 200 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 170 0 0 {name=l7 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 230 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {small W: 64 to 70 ps at fast, 142 to 149 ps at slow, with the tap load} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 100 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 150 70 0 0 {name=l9 sig_type=std_logic lab=mid}
C {lab_pin.sym} 150 130 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {inner wire} 180 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l11 sig_type=std_logic lab=mid}
C {lab_pin.sym} 320 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -30 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 30 0 0 {name=l14 sig_type=std_logic lab=out}
T {same as the first inverter} 340 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l15 sig_type=std_logic lab=mid}
C {lab_pin.sym} 320 200 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 170 0 0 {name=l17 sig_type=std_logic lab=out}
C {lab_pin.sym} 320 230 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {same as the first inverter} 340 190 0 0 0.2 0.2 {}
