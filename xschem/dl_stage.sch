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
C {ipin.sym} -400 -260 0 0 {name=p8 lab=t1}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=t2}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=t3}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=t4}
C {ipin.sym} -400 -180 0 0 {name=p12 lab=t5}
C {ipin.sym} -400 -160 0 0 {name=p13 lab=t6}
C {ipin.sym} -400 -140 0 0 {name=p14 lab=t7}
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
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CX1 model=cap_cmim w=2.530e-6 l=2.530e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l33 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 430 0 0 {name=l34 sig_type=std_logic lab=cx1}
T {band step 10 fF (t1): each step about 1.39 times the last, so every pair of bands overlaps alike at every crossing of supply and temperature} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 400 0 0 {name=MX1 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 370 0 0 {name=l35 sig_type=std_logic lab=cx1}
C {lab_pin.sym} 270 430 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 400 0 0 {name=l37 sig_type=std_logic lab=t1}
C {lab_pin.sym} 270 400 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {band switch: 35 nm a fF; two fingers from 0.7 um, which halve the drain junction on x} 290 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=MSX1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l39 sig_type=std_logic lab=cx1}
C {lab_pin.sym} 520 430 0 0 {name=l40 sig_type=std_logic lab=x}
C {lab_pin.sym} 480 400 0 0 {name=l41 sig_type=std_logic lab=t1}
C {lab_pin.sym} 520 400 0 0 {name=l42 sig_type=std_logic lab=VDD}
T {minimum: holds the idle plate at x, so it never floats and pumps} 540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CX2 model=cap_cmim w=3.000e-6 l=3.000e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l43 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 630 0 0 {name=l44 sig_type=std_logic lab=cx2}
T {band step 14 fF (t2)} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 600 0 0 {name=MX2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 570 0 0 {name=l45 sig_type=std_logic lab=cx2}
C {lab_pin.sym} 270 630 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 600 0 0 {name=l47 sig_type=std_logic lab=t2}
C {lab_pin.sym} 270 600 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {as MX1} 290 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MSX2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l49 sig_type=std_logic lab=cx2}
C {lab_pin.sym} 520 630 0 0 {name=l50 sig_type=std_logic lab=x}
C {lab_pin.sym} 480 600 0 0 {name=l51 sig_type=std_logic lab=t2}
C {lab_pin.sym} 520 600 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {as MSX1} 540 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CX3 model=cap_cmim w=3.545e-6 l=3.545e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l53 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 830 0 0 {name=l54 sig_type=std_logic lab=cx3}
T {band step 19.4 fF (t3)} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 800 0 0 {name=MX3 l=0.13u w=0.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 770 0 0 {name=l55 sig_type=std_logic lab=cx3}
C {lab_pin.sym} 270 830 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 800 0 0 {name=l57 sig_type=std_logic lab=t3}
C {lab_pin.sym} 270 800 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {as MX1} 290 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 800 0 0 {name=MSX3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l59 sig_type=std_logic lab=cx3}
C {lab_pin.sym} 520 830 0 0 {name=l60 sig_type=std_logic lab=x}
C {lab_pin.sym} 480 800 0 0 {name=l61 sig_type=std_logic lab=t3}
C {lab_pin.sym} 520 800 0 0 {name=l62 sig_type=std_logic lab=VDD}
T {as MSX1} 540 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CX4 model=cap_cmim w=4.195e-6 l=4.195e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l63 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 1030 0 0 {name=l64 sig_type=std_logic lab=cx4}
T {band step 27.1 fF (t4)} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1000 0 0 {name=MX4 l=0.13u w=0.95u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 970 0 0 {name=l65 sig_type=std_logic lab=cx4}
C {lab_pin.sym} 270 1030 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 1000 0 0 {name=l67 sig_type=std_logic lab=t4}
C {lab_pin.sym} 270 1000 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {as MX1} 290 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1000 0 0 {name=MSX4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=l69 sig_type=std_logic lab=cx4}
C {lab_pin.sym} 520 1030 0 0 {name=l70 sig_type=std_logic lab=x}
C {lab_pin.sym} 480 1000 0 0 {name=l71 sig_type=std_logic lab=t4}
C {lab_pin.sym} 520 1000 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {as MSX1} 540 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CX5 model=cap_cmim w=4.965e-6 l=4.965e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l73 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 1230 0 0 {name=l74 sig_type=std_logic lab=cx5}
T {band step 37.8 fF (t5)} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1200 0 0 {name=MX5 l=0.13u w=1.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1170 0 0 {name=l75 sig_type=std_logic lab=cx5}
C {lab_pin.sym} 270 1230 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 1200 0 0 {name=l77 sig_type=std_logic lab=t5}
C {lab_pin.sym} 270 1200 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {as MX1} 290 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=MSX5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l79 sig_type=std_logic lab=cx5}
C {lab_pin.sym} 520 1230 0 0 {name=l80 sig_type=std_logic lab=x}
C {lab_pin.sym} 480 1200 0 0 {name=l81 sig_type=std_logic lab=t5}
C {lab_pin.sym} 520 1200 0 0 {name=l82 sig_type=std_logic lab=VDD}
T {as MSX1} 540 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=CX6 model=cap_cmim w=5.870e-6 l=5.870e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l83 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 1430 0 0 {name=l84 sig_type=std_logic lab=cx6}
T {band step 52.6 fF (t6)} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1400 0 0 {name=MX6 l=0.13u w=1.85u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1370 0 0 {name=l85 sig_type=std_logic lab=cx6}
C {lab_pin.sym} 270 1430 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 1400 0 0 {name=l87 sig_type=std_logic lab=t6}
C {lab_pin.sym} 270 1400 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {as MX1} 290 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1400 0 0 {name=MSX6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1370 0 0 {name=l89 sig_type=std_logic lab=cx6}
C {lab_pin.sym} 520 1430 0 0 {name=l90 sig_type=std_logic lab=x}
C {lab_pin.sym} 480 1400 0 0 {name=l91 sig_type=std_logic lab=t6}
C {lab_pin.sym} 520 1400 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {as MSX1} 540 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CX7 model=cap_cmim w=6.935e-6 l=6.935e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l93 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 1630 0 0 {name=l94 sig_type=std_logic lab=cx7}
T {band step 73.3 fF (t7)} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1600 0 0 {name=MX7 l=0.13u w=2.55u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1570 0 0 {name=l95 sig_type=std_logic lab=cx7}
C {lab_pin.sym} 270 1630 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 1600 0 0 {name=l97 sig_type=std_logic lab=t7}
C {lab_pin.sym} 270 1600 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {as MX1} 290 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1600 0 0 {name=MSX7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1570 0 0 {name=l99 sig_type=std_logic lab=cx7}
C {lab_pin.sym} 520 1630 0 0 {name=l100 sig_type=std_logic lab=x}
C {lab_pin.sym} 480 1600 0 0 {name=l101 sig_type=std_logic lab=t7}
C {lab_pin.sym} 520 1600 0 0 {name=l102 sig_type=std_logic lab=VDD}
T {as MSX1} 540 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=CWX model=cparasitic C=1f m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l103 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 1830 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {NAND to inverter wire, 5 um} 40 1740 0 0 0.2 0.2 {}
