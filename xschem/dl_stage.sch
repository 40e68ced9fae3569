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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPS1 l=0.26u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=p1}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {starve: 2x Lmin for flicker, 2x the NMOS width for equal current} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=MPA l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l5 sig_type=std_logic lab=p1}
C {lab_pin.sym} 270 30 0 0 {name=l6 sig_type=std_logic lab=x}
C {lab_pin.sym} 230 0 0 0 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 270 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {switch: well above the starve current, so vctrl sets the delay} 290 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l9 sig_type=std_logic lab=p1}
C {lab_pin.sym} 520 30 0 0 {name=l10 sig_type=std_logic lab=x}
C {lab_pin.sym} 480 0 0 0 {name=l11 sig_type=std_logic lab=en}
C {lab_pin.sym} 520 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {as MPA} 540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=MNA l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} 770 30 0 0 {name=l14 sig_type=std_logic lab=na}
C {lab_pin.sym} 730 0 0 0 {name=l15 sig_type=std_logic lab=in}
C {lab_pin.sym} 770 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {switch: 1.5x for the two in series} 790 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l17 sig_type=std_logic lab=na}
C {lab_pin.sym} 1020 30 0 0 {name=l18 sig_type=std_logic lab=n1}
C {lab_pin.sym} 980 0 0 0 {name=l19 sig_type=std_logic lab=en}
C {lab_pin.sym} 1020 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {as MNA} 1040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 0 0 0 {name=MNS1 l=0.26u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 0 {name=l21 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1270 30 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1230 0 0 0 {name=l23 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1270 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {starve: 2x Lmin for flicker; width sets the band 0 top} 1290 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPS2 l=0.26u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=l26 sig_type=std_logic lab=p2}
C {lab_pin.sym} -20 200 0 0 {name=l27 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {starve, as MPS1} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 200 0 0 {name=MP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 170 0 0 {name=l29 sig_type=std_logic lab=p2}
C {lab_pin.sym} 270 230 0 0 {name=l30 sig_type=std_logic lab=out}
C {lab_pin.sym} 230 200 0 0 {name=l31 sig_type=std_logic lab=x}
C {lab_pin.sym} 270 200 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {switch, as MPA} 290 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l33 sig_type=std_logic lab=out}
C {lab_pin.sym} 520 230 0 0 {name=l34 sig_type=std_logic lab=n2}
C {lab_pin.sym} 480 200 0 0 {name=l35 sig_type=std_logic lab=x}
C {lab_pin.sym} 520 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {switch: single device, half of MP2} 540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 200 0 0 {name=MNS2 l=0.26u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 170 0 0 {name=l37 sig_type=std_logic lab=n2}
C {lab_pin.sym} 770 230 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 730 200 0 0 {name=l39 sig_type=std_logic lab=vn}
C {lab_pin.sym} 770 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {starve, as MNS1} 790 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=CX0 model=cap_cmim w=2.26e-6 l=2.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l41 sig_type=std_logic lab=x}
C {lab_pin.sym} 1000 230 0 0 {name=l42 sig_type=std_logic lab=cx0}
T {band cap 8 fF (b0): 8 fF unit: band 7 must reach below 300 MHz at the fast corner} 1040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 200 0 0 {name=MX0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 170 0 0 {name=l43 sig_type=std_logic lab=cx0}
C {lab_pin.sym} 1270 230 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1230 200 0 0 {name=l45 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1270 200 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {band switch: kept small, its junction loads band 0} 1290 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MSX0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l47 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 430 0 0 {name=l48 sig_type=std_logic lab=cx0}
C {lab_pin.sym} -20 400 0 0 {name=l49 sig_type=std_logic lab=b0}
C {lab_pin.sym} 20 400 0 0 {name=l50 sig_type=std_logic lab=VDD}
T {minimum: shorts the idle cap so its plate never floats and pumps} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 400 0 0 {name=CX1 model=cap_cmim w=3.21e-6 l=3.21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 370 0 0 {name=l51 sig_type=std_logic lab=x}
C {lab_pin.sym} 250 430 0 0 {name=l52 sig_type=std_logic lab=cx1}
T {band cap 16 fF (b1): 8 fF unit: band 7 must reach below 300 MHz at the fast corner} 290 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MX1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l53 sig_type=std_logic lab=cx1}
C {lab_pin.sym} 520 430 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 400 0 0 {name=l55 sig_type=std_logic lab=b1}
C {lab_pin.sym} 520 400 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {band switch: kept small, its junction loads band 0} 540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 400 0 0 {name=MSX1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 370 0 0 {name=l57 sig_type=std_logic lab=x}
C {lab_pin.sym} 770 430 0 0 {name=l58 sig_type=std_logic lab=cx1}
C {lab_pin.sym} 730 400 0 0 {name=l59 sig_type=std_logic lab=b1}
C {lab_pin.sym} 770 400 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {minimum: shorts the idle cap so its plate never floats and pumps} 790 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 400 0 0 {name=CX2 model=cap_cmim w=4.57e-6 l=4.57e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l61 sig_type=std_logic lab=x}
C {lab_pin.sym} 1000 430 0 0 {name=l62 sig_type=std_logic lab=cx2}
T {band cap 32 fF (b2): 8 fF unit: band 7 must reach below 300 MHz at the fast corner} 1040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 400 0 0 {name=MX2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 370 0 0 {name=l63 sig_type=std_logic lab=cx2}
C {lab_pin.sym} 1270 430 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1230 400 0 0 {name=l65 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1270 400 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {band switch: kept small, its junction loads band 0} 1290 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MSX2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l67 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 630 0 0 {name=l68 sig_type=std_logic lab=cx2}
C {lab_pin.sym} -20 600 0 0 {name=l69 sig_type=std_logic lab=b2}
C {lab_pin.sym} 20 600 0 0 {name=l70 sig_type=std_logic lab=VDD}
T {minimum: shorts the idle cap so its plate never floats and pumps} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 600 0 0 {name=CO0 model=cap_cmim w=2.26e-6 l=2.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 570 0 0 {name=l71 sig_type=std_logic lab=out}
C {lab_pin.sym} 250 630 0 0 {name=l72 sig_type=std_logic lab=co0}
T {band cap 8 fF (b0): 8 fF unit: band 7 must reach below 300 MHz at the fast corner} 290 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MO0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l73 sig_type=std_logic lab=co0}
C {lab_pin.sym} 520 630 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 600 0 0 {name=l75 sig_type=std_logic lab=b0}
C {lab_pin.sym} 520 600 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {band switch: kept small, its junction loads band 0} 540 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 600 0 0 {name=MSO0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 570 0 0 {name=l77 sig_type=std_logic lab=out}
C {lab_pin.sym} 770 630 0 0 {name=l78 sig_type=std_logic lab=co0}
C {lab_pin.sym} 730 600 0 0 {name=l79 sig_type=std_logic lab=b0}
C {lab_pin.sym} 770 600 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {minimum: shorts the idle cap so its plate never floats and pumps} 790 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=CO1 model=cap_cmim w=3.21e-6 l=3.21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l81 sig_type=std_logic lab=out}
C {lab_pin.sym} 1000 630 0 0 {name=l82 sig_type=std_logic lab=co1}
T {band cap 16 fF (b1): 8 fF unit: band 7 must reach below 300 MHz at the fast corner} 1040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 600 0 0 {name=MO1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 570 0 0 {name=l83 sig_type=std_logic lab=co1}
C {lab_pin.sym} 1270 630 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1230 600 0 0 {name=l85 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1270 600 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {band switch: kept small, its junction loads band 0} 1290 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MSO1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l87 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 830 0 0 {name=l88 sig_type=std_logic lab=co1}
C {lab_pin.sym} -20 800 0 0 {name=l89 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 800 0 0 {name=l90 sig_type=std_logic lab=VDD}
T {minimum: shorts the idle cap so its plate never floats and pumps} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 800 0 0 {name=CO2 model=cap_cmim w=4.57e-6 l=4.57e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 770 0 0 {name=l91 sig_type=std_logic lab=out}
C {lab_pin.sym} 250 830 0 0 {name=l92 sig_type=std_logic lab=co2}
T {band cap 32 fF (b2): 8 fF unit: band 7 must reach below 300 MHz at the fast corner} 290 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=MO2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l93 sig_type=std_logic lab=co2}
C {lab_pin.sym} 520 830 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 800 0 0 {name=l95 sig_type=std_logic lab=b2}
C {lab_pin.sym} 520 800 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {band switch: kept small, its junction loads band 0} 540 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 800 0 0 {name=MSO2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 770 0 0 {name=l97 sig_type=std_logic lab=out}
C {lab_pin.sym} 770 830 0 0 {name=l98 sig_type=std_logic lab=co2}
C {lab_pin.sym} 730 800 0 0 {name=l99 sig_type=std_logic lab=b2}
C {lab_pin.sym} 770 800 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {minimum: shorts the idle cap so its plate never floats and pumps} 790 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 800 0 0 {name=CWX model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 770 0 0 {name=l101 sig_type=std_logic lab=x}
C {lab_pin.sym} 1000 830 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {NAND to inverter wire, 5 um} 1040 740 0 0 0.2 0.2 {}
