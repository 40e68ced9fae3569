v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -560 0 0 {name=p3 lab=sel}
C {iopin.sym} -200 -540 0 0 {name=p4 lab=a}
C {iopin.sym} -200 -520 0 0 {name=p5 lab=b}
C {iopin.sym} -200 -500 0 0 {name=p6 lab=y}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MSp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=selb}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=sel}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {min size, static select} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MSn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=selb}
C {lab_pin.sym} 220 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l7 sig_type=std_logic lab=sel}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MAn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} 420 30 0 1 {name=l10 sig_type=std_logic lab=y}
C {lab_pin.sym} 380 0 0 0 {name=l11 sig_type=std_logic lab=selb}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {passes 0.6 to 1 V averages, some pF behind each} 430 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MAp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 sig_type=std_logic lab=y}
C {lab_pin.sym} 620 30 0 1 {name=l14 sig_type=std_logic lab=a}
C {lab_pin.sym} 580 0 0 0 {name=l15 sig_type=std_logic lab=sel}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MBn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 sig_type=std_logic lab=b}
C {lab_pin.sym} 820 30 0 1 {name=l18 sig_type=std_logic lab=y}
C {lab_pin.sym} 780 0 0 0 {name=l19 sig_type=std_logic lab=sel}
C {lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MBp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 sig_type=std_logic lab=y}
C {lab_pin.sym} 1020 30 0 1 {name=l22 sig_type=std_logic lab=b}
C {lab_pin.sym} 980 0 0 0 {name=l23 sig_type=std_logic lab=selb}
C {lab_pin.sym} 1020 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l25 sig_type=std_logic lab=y}
C {lab_pin.sym} 1200 30 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {wire load} 1230 40 0 0 0.2 0.2 {}
