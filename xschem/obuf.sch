v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -560 0 0 {name=p3 lab=in}
C {opin.sym} -200 -540 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {small input: light load on trim} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1n l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2p l=0.13u w=6.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 30 0 1 {name=l10 sig_type=std_logic lab=n2}
C {lab_pin.sym} 380 0 0 0 {name=l11 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {taper x3.3} 430 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M2n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 sig_type=std_logic lab=n2}
C {lab_pin.sym} 620 30 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l15 sig_type=std_logic lab=n1}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3p l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 30 0 1 {name=l18 sig_type=std_logic lab=n3}
C {lab_pin.sym} 780 0 0 0 {name=l19 sig_type=std_logic lab=n2}
C {lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {taper x3.0} 830 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M3n l=0.13u w=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1020 30 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l23 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1020 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4p l=0.13u w=58u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 30 0 1 {name=l26 sig_type=std_logic lab=out}
C {lab_pin.sym} 1180 0 0 0 {name=l27 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1220 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {taper x2.9} 1230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M4n l=0.13u w=26u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 1420 30 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 0 0 0 {name=l31 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1420 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=CW1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l33 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1600 30 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {wire to the last stage} 1630 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l35 sig_type=std_logic lab=out}
C {lab_pin.sym} 1800 30 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {wire to the sampling switch} 1830 40 0 0 0.2 0.2 {}
