v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=in}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=en}
C {opin.sym} -400 -320 0 0 {name=p5 lab=out}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=vn}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=vp}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=b0}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=b1}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=b2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPS1 l=0.26u w=18.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=p1}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {starve: 2x Lmin for flicker; fingers, because a kit PMOS finger wider than about 12 um loses current} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=MPA l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l5 sig_type=std_logic lab=p1}
C {lab_pin.sym} 270 30 0 0 {name=l6 sig_type=std_logic lab=x}
C {lab_pin.sym} 230 0 0 0 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 270 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {switch: twice the NMOS, or the rise of x is switch-limited at the window top} 290 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPB l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l9 sig_type=std_logic lab=p1}
C {lab_pin.sym} 520 30 0 0 {name=l10 sig_type=std_logic lab=x}
C {lab_pin.sym} 480 0 0 0 {name=l11 sig_type=std_logic lab=en}
C {lab_pin.sym} 520 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {as MPA, so stage 1 and the rest load x alike} 540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=MNA l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} 770 30 0 0 {name=l14 sig_type=std_logic lab=na}
C {lab_pin.sym} 730 0 0 0 {name=l15 sig_type=std_logic lab=in}
C {lab_pin.sym} 770 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {switch: half the starving width, so MNS1 sets the current} 790 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNB l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l17 sig_type=std_logic lab=na}
C {lab_pin.sym} 1020 30 0 0 {name=l18 sig_type=std_logic lab=n1}
C {lab_pin.sym} 980 0 0 0 {name=l19 sig_type=std_logic lab=en}
C {lab_pin.sym} 1020 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {as MNA} 1040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 0 0 0 {name=MNS1 l=0.26u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 0 {name=l21 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1270 30 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1230 0 0 0 {name=l23 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1270 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {starve: 2x Lmin for flicker; width sets the band 0 top at slow} 1290 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPR l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=l26 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 200 0 0 {name=l27 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {restoring inverter: sharp tap into about 36 fF of wire and gates} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 200 0 0 {name=MNR l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 170 0 0 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 270 230 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 200 0 0 {name=l31 sig_type=std_logic lab=x}
C {lab_pin.sym} 270 200 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {half of MPR: tap 8 keeps 34 % or more of T at 40 % duty, every band} 290 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CX0 model=cap_cmim w=3.99e-6 l=3.99e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l33 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 430 0 0 {name=l34 sig_type=std_logic lab=cx0}
T {band cap 25 fF (b0): a binary-weighted step, 24 % or more overlap between bands} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 400 0 0 {name=MX0 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 370 0 0 {name=l35 sig_type=std_logic lab=cx0}
C {lab_pin.sym} 270 430 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 400 0 0 {name=l37 sig_type=std_logic lab=b0}
C {lab_pin.sym} 270 400 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {band switch: 35 nm a fF, its junction loads x} 290 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=MSX0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l39 sig_type=std_logic lab=cx0}
C {lab_pin.sym} 520 430 0 0 {name=l40 sig_type=std_logic lab=x}
C {lab_pin.sym} 480 400 0 0 {name=l41 sig_type=std_logic lab=b0}
C {lab_pin.sym} 520 400 0 0 {name=l42 sig_type=std_logic lab=VDD}
T {minimum: shorts the idle cap so its plate never floats and pumps} 540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CX1 model=cap_cmim w=5.93e-6 l=5.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l43 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 630 0 0 {name=l44 sig_type=std_logic lab=cx1}
T {band cap 55 fF (b1): a binary-weighted step, 24 % or more overlap between bands} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 600 0 0 {name=MX1 l=0.13u w=1.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 570 0 0 {name=l45 sig_type=std_logic lab=cx1}
C {lab_pin.sym} 270 630 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 600 0 0 {name=l47 sig_type=std_logic lab=b1}
C {lab_pin.sym} 270 600 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {band switch: 35 nm a fF, its junction loads x} 290 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MSX1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l49 sig_type=std_logic lab=cx1}
C {lab_pin.sym} 520 630 0 0 {name=l50 sig_type=std_logic lab=x}
C {lab_pin.sym} 480 600 0 0 {name=l51 sig_type=std_logic lab=b1}
C {lab_pin.sym} 520 600 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {minimum: shorts the idle cap so its plate never floats and pumps} 540 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CX2 model=cap_cmim w=8.57e-6 l=8.57e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l53 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 830 0 0 {name=l54 sig_type=std_logic lab=cx2}
T {band cap 115 fF (b2): a binary-weighted step, 24 % or more overlap between bands} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 800 0 0 {name=MX2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 770 0 0 {name=l55 sig_type=std_logic lab=cx2}
C {lab_pin.sym} 270 830 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 800 0 0 {name=l57 sig_type=std_logic lab=b2}
C {lab_pin.sym} 270 800 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {band switch: 35 nm a fF, its junction loads x} 290 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 800 0 0 {name=MSX2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l59 sig_type=std_logic lab=cx2}
C {lab_pin.sym} 520 830 0 0 {name=l60 sig_type=std_logic lab=x}
C {lab_pin.sym} 480 800 0 0 {name=l61 sig_type=std_logic lab=b2}
C {lab_pin.sym} 520 800 0 0 {name=l62 sig_type=std_logic lab=VDD}
T {minimum: shorts the idle cap so its plate never floats and pumps} 540 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=CWX model=cparasitic C=1f m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l63 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 1030 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {NAND to inverter wire, 5 um} 40 940 0 0 0.2 0.2 {}
