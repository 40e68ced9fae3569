v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=d}
C {opin.sym} -400 -320 0 0 {name=p5 lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 0 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l4 sig_type=std_logic lab=a}
T {input stage: light load on the tap} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 100 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 70 0 0 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 130 0 0 {name=l8 sig_type=std_logic lab=x}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l9 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 200 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 170 0 0 {name=l11 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 230 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {input stage: light load on the tap} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 150 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 100 120 0 0 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} 100 180 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l15 sig_type=std_logic lab=clk}
C {lab_pin.sym} 320 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 30 0 0 {name=l18 sig_type=std_logic lab=y}
T {precharge} 340 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l19 sig_type=std_logic lab=x}
C {lab_pin.sym} 320 100 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 70 0 0 {name=l21 sig_type=std_logic lab=y}
C {lab_pin.sym} 320 130 0 0 {name=l22 sig_type=std_logic lab=b}
T {stack of two: 0.5 um each for a fast evaluate} 340 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l23 sig_type=std_logic lab=clk}
C {lab_pin.sym} 320 200 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 170 0 0 {name=l25 sig_type=std_logic lab=b}
C {lab_pin.sym} 320 230 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 50 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 400 20 0 0 {name=l27 sig_type=std_logic lab=y}
C {lab_pin.sym} 400 80 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l29 sig_type=std_logic lab=y}
C {lab_pin.sym} 620 0 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -30 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l32 sig_type=std_logic lab=qb}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l33 sig_type=std_logic lab=clk}
C {lab_pin.sym} 620 100 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 70 0 0 {name=l35 sig_type=std_logic lab=qb}
C {lab_pin.sym} 620 130 0 0 {name=l36 sig_type=std_logic lab=c}
T {stack of two, as M5 M6} 640 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l37 sig_type=std_logic lab=y}
C {lab_pin.sym} 620 200 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 170 0 0 {name=l39 sig_type=std_logic lab=c}
C {lab_pin.sym} 620 230 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 50 0 0 {name=C3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 700 20 0 0 {name=l41 sig_type=std_logic lab=qb}
C {lab_pin.sym} 700 80 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l43 sig_type=std_logic lab=qb}
C {lab_pin.sym} 920 0 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -30 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 30 0 0 {name=l46 sig_type=std_logic lab=q}
T {output inverter} 940 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l47 sig_type=std_logic lab=qb}
C {lab_pin.sym} 920 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 170 0 0 {name=l49 sig_type=std_logic lab=q}
C {lab_pin.sym} 920 230 0 0 {name=l50 sig_type=std_logic lab=VSS}
