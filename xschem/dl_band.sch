v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=b0}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=b1}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=b2}
C {opin.sym} -400 -300 0 0 {name=p6 lab=t1}
C {opin.sym} -400 -280 0 0 {name=p7 lab=t2}
C {opin.sym} -400 -260 0 0 {name=p8 lab=t3}
C {opin.sym} -400 -240 0 0 {name=p9 lab=t4}
C {opin.sym} -400 -220 0 0 {name=p10 lab=t5}
C {opin.sym} -400 -200 0 0 {name=p11 lab=t6}
C {opin.sym} -400 -180 0 0 {name=p12 lab=t7}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1A l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=p1a}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=b2}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {NOR3 pull-up: three in series, so 1.5 um} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=MP1B l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l5 sig_type=std_logic lab=p1a}
C {lab_pin.sym} 270 30 0 0 {name=l6 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 230 0 0 0 {name=l7 sig_type=std_logic lab=b1}
C {lab_pin.sym} 270 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {as MP1A} 290 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MP1C l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l9 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 520 30 0 0 {name=l10 sig_type=std_logic lab=n1}
C {lab_pin.sym} 480 0 0 0 {name=l11 sig_type=std_logic lab=b0}
C {lab_pin.sym} 520 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {as MP1A} 540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=MN1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l13 sig_type=std_logic lab=n1}
C {lab_pin.sym} 770 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 730 0 0 0 {name=l15 sig_type=std_logic lab=b0}
C {lab_pin.sym} 770 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {small: the band lines only move on a band step} 790 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l17 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1020 30 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l19 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1020 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {as MN1A} 1040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 0 0 0 {name=MN1C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 0 {name=l21 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1270 30 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1230 0 0 0 {name=l23 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1270 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {as MN1A} 1290 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=l26 sig_type=std_logic lab=p2a}
C {lab_pin.sym} -20 200 0 0 {name=l27 sig_type=std_logic lab=b2}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {NOR2 pull-up stack} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 200 0 0 {name=MP2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 170 0 0 {name=l29 sig_type=std_logic lab=p2a}
C {lab_pin.sym} 270 230 0 0 {name=l30 sig_type=std_logic lab=n2}
C {lab_pin.sym} 230 200 0 0 {name=l31 sig_type=std_logic lab=b1}
C {lab_pin.sym} 270 200 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {as MP2A} 290 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MN2A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l33 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 230 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 200 0 0 {name=l35 sig_type=std_logic lab=b1}
C {lab_pin.sym} 520 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {as MN1A} 540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 200 0 0 {name=MN2B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 170 0 0 {name=l37 sig_type=std_logic lab=n2}
C {lab_pin.sym} 770 230 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 730 200 0 0 {name=l39 sig_type=std_logic lab=b2}
C {lab_pin.sym} 770 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {as MN1A} 790 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MP3A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 230 0 0 {name=l42 sig_type=std_logic lab=p3a}
C {lab_pin.sym} 980 200 0 0 {name=l43 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1020 200 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {AOI21 pull-up: b2 in series with b1 or b0} 1040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 200 0 0 {name=MP3B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 170 0 0 {name=l45 sig_type=std_logic lab=p3a}
C {lab_pin.sym} 1270 230 0 0 {name=l46 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1230 200 0 0 {name=l47 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1270 200 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {as MP3A} 1290 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP3C l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 sig_type=std_logic lab=p3a}
C {lab_pin.sym} 20 430 0 0 {name=l50 sig_type=std_logic lab=n3}
C {lab_pin.sym} -20 400 0 0 {name=l51 sig_type=std_logic lab=b0}
C {lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {as MP3A} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 400 0 0 {name=MN3A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 370 0 0 {name=l53 sig_type=std_logic lab=n3}
C {lab_pin.sym} 270 430 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 400 0 0 {name=l55 sig_type=std_logic lab=b2}
C {lab_pin.sym} 270 400 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {as MN1A} 290 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MN3B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l57 sig_type=std_logic lab=n3}
C {lab_pin.sym} 520 430 0 0 {name=l58 sig_type=std_logic lab=s3}
C {lab_pin.sym} 480 400 0 0 {name=l59 sig_type=std_logic lab=b1}
C {lab_pin.sym} 520 400 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {as MN1A} 540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 400 0 0 {name=MN3C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 370 0 0 {name=l61 sig_type=std_logic lab=s3}
C {lab_pin.sym} 770 430 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 730 400 0 0 {name=l63 sig_type=std_logic lab=b0}
C {lab_pin.sym} 770 400 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {as MN1A} 790 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 430 0 0 {name=l66 sig_type=std_logic lab=n4}
C {lab_pin.sym} 980 400 0 0 {name=l67 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1020 400 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {input inverter, so every line has the same two-stage drive} 1040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 400 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 370 0 0 {name=l69 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1270 430 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1230 400 0 0 {name=l71 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1270 400 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {as MN1A} 1290 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP5A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 630 0 0 {name=l74 sig_type=std_logic lab=n5}
C {lab_pin.sym} -20 600 0 0 {name=l75 sig_type=std_logic lab=b2}
C {lab_pin.sym} 20 600 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {OAI21 pull-up: b2, or b1 and b0 in series} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 600 0 0 {name=MP5B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 570 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 630 0 0 {name=l78 sig_type=std_logic lab=p5b}
C {lab_pin.sym} 230 600 0 0 {name=l79 sig_type=std_logic lab=b1}
C {lab_pin.sym} 270 600 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {as MP5A} 290 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MP5C l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l81 sig_type=std_logic lab=p5b}
C {lab_pin.sym} 520 630 0 0 {name=l82 sig_type=std_logic lab=n5}
C {lab_pin.sym} 480 600 0 0 {name=l83 sig_type=std_logic lab=b0}
C {lab_pin.sym} 520 600 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {as MP5A} 540 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 600 0 0 {name=MN5A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 570 0 0 {name=l85 sig_type=std_logic lab=n5}
C {lab_pin.sym} 770 630 0 0 {name=l86 sig_type=std_logic lab=s5}
C {lab_pin.sym} 730 600 0 0 {name=l87 sig_type=std_logic lab=b2}
C {lab_pin.sym} 770 600 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {as MN1A} 790 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MN5B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l89 sig_type=std_logic lab=s5}
C {lab_pin.sym} 1020 630 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 600 0 0 {name=l91 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1020 600 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {as MN1A} 1040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 600 0 0 {name=MN5C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 570 0 0 {name=l93 sig_type=std_logic lab=s5}
C {lab_pin.sym} 1270 630 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1230 600 0 0 {name=l95 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1270 600 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {as MN1A} 1290 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP6A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 830 0 0 {name=l98 sig_type=std_logic lab=n6}
C {lab_pin.sym} -20 800 0 0 {name=l99 sig_type=std_logic lab=b2}
C {lab_pin.sym} 20 800 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {NAND2 pull-up} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 800 0 0 {name=MP6B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 770 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 830 0 0 {name=l102 sig_type=std_logic lab=n6}
C {lab_pin.sym} 230 800 0 0 {name=l103 sig_type=std_logic lab=b1}
C {lab_pin.sym} 270 800 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {as MP6A} 290 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=MN6A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l105 sig_type=std_logic lab=n6}
C {lab_pin.sym} 520 830 0 0 {name=l106 sig_type=std_logic lab=s6}
C {lab_pin.sym} 480 800 0 0 {name=l107 sig_type=std_logic lab=b2}
C {lab_pin.sym} 520 800 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {as MN1A} 540 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 800 0 0 {name=MN6B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 770 0 0 {name=l109 sig_type=std_logic lab=s6}
C {lab_pin.sym} 770 830 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 730 800 0 0 {name=l111 sig_type=std_logic lab=b1}
C {lab_pin.sym} 770 800 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {as MN1A} 790 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=MP7A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 830 0 0 {name=l114 sig_type=std_logic lab=n7}
C {lab_pin.sym} 980 800 0 0 {name=l115 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1020 800 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {NAND3 pull-up} 1040 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 800 0 0 {name=MP7B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 770 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1270 830 0 0 {name=l118 sig_type=std_logic lab=n7}
C {lab_pin.sym} 1230 800 0 0 {name=l119 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1270 800 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {as MP7A} 1290 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MP7C l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1030 0 0 {name=l122 sig_type=std_logic lab=n7}
C {lab_pin.sym} -20 1000 0 0 {name=l123 sig_type=std_logic lab=b0}
C {lab_pin.sym} 20 1000 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {as MP7A} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1000 0 0 {name=MN7A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 970 0 0 {name=l125 sig_type=std_logic lab=n7}
C {lab_pin.sym} 270 1030 0 0 {name=l126 sig_type=std_logic lab=s7a}
C {lab_pin.sym} 230 1000 0 0 {name=l127 sig_type=std_logic lab=b2}
C {lab_pin.sym} 270 1000 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {as MN1A} 290 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=MN7B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=l129 sig_type=std_logic lab=s7a}
C {lab_pin.sym} 520 1030 0 0 {name=l130 sig_type=std_logic lab=s7b}
C {lab_pin.sym} 480 1000 0 0 {name=l131 sig_type=std_logic lab=b1}
C {lab_pin.sym} 520 1000 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {as MN1A} 540 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1000 0 0 {name=MN7C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 970 0 0 {name=l133 sig_type=std_logic lab=s7b}
C {lab_pin.sym} 770 1030 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 730 1000 0 0 {name=l135 sig_type=std_logic lab=b0}
C {lab_pin.sym} 770 1000 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {as MN1A} 790 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=MPO1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1030 0 0 {name=l138 sig_type=std_logic lab=t1}
C {lab_pin.sym} 980 1000 0 0 {name=l139 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1020 1000 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {output: nine stages of switch gates and 10 fF of wire, up to about 35 fF} 1040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1000 0 0 {name=MNO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 970 0 0 {name=l141 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1270 1030 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1230 1000 0 0 {name=l143 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1270 1000 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {as MPO1} 1290 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPO2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1230 0 0 {name=l146 sig_type=std_logic lab=t2}
C {lab_pin.sym} -20 1200 0 0 {name=l147 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 1200 0 0 {name=l148 sig_type=std_logic lab=VDD}
T {as MPO1} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1200 0 0 {name=MNO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1170 0 0 {name=l149 sig_type=std_logic lab=t2}
C {lab_pin.sym} 270 1230 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 1200 0 0 {name=l151 sig_type=std_logic lab=n2}
C {lab_pin.sym} 270 1200 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {as MPO1} 290 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=MPO3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 1230 0 0 {name=l154 sig_type=std_logic lab=t3}
C {lab_pin.sym} 480 1200 0 0 {name=l155 sig_type=std_logic lab=n3}
C {lab_pin.sym} 520 1200 0 0 {name=l156 sig_type=std_logic lab=VDD}
T {as MPO1} 540 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1200 0 0 {name=MNO3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1170 0 0 {name=l157 sig_type=std_logic lab=t3}
C {lab_pin.sym} 770 1230 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 730 1200 0 0 {name=l159 sig_type=std_logic lab=n3}
C {lab_pin.sym} 770 1200 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {as MPO1} 790 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MPO4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1230 0 0 {name=l162 sig_type=std_logic lab=t4}
C {lab_pin.sym} 980 1200 0 0 {name=l163 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1020 1200 0 0 {name=l164 sig_type=std_logic lab=VDD}
T {as MPO1} 1040 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1200 0 0 {name=MNO4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 1170 0 0 {name=l165 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1270 1230 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1230 1200 0 0 {name=l167 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1270 1200 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {as MPO1} 1290 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPO5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1430 0 0 {name=l170 sig_type=std_logic lab=t5}
C {lab_pin.sym} -20 1400 0 0 {name=l171 sig_type=std_logic lab=n5}
C {lab_pin.sym} 20 1400 0 0 {name=l172 sig_type=std_logic lab=VDD}
T {as MPO1} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1400 0 0 {name=MNO5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1370 0 0 {name=l173 sig_type=std_logic lab=t5}
C {lab_pin.sym} 270 1430 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 1400 0 0 {name=l175 sig_type=std_logic lab=n5}
C {lab_pin.sym} 270 1400 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {as MPO1} 290 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1400 0 0 {name=MPO6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1370 0 0 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 1430 0 0 {name=l178 sig_type=std_logic lab=t6}
C {lab_pin.sym} 480 1400 0 0 {name=l179 sig_type=std_logic lab=n6}
C {lab_pin.sym} 520 1400 0 0 {name=l180 sig_type=std_logic lab=VDD}
T {as MPO1} 540 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1400 0 0 {name=MNO6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1370 0 0 {name=l181 sig_type=std_logic lab=t6}
C {lab_pin.sym} 770 1430 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 730 1400 0 0 {name=l183 sig_type=std_logic lab=n6}
C {lab_pin.sym} 770 1400 0 0 {name=l184 sig_type=std_logic lab=VSS}
T {as MPO1} 790 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1400 0 0 {name=MPO7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1430 0 0 {name=l186 sig_type=std_logic lab=t7}
C {lab_pin.sym} 980 1400 0 0 {name=l187 sig_type=std_logic lab=n7}
C {lab_pin.sym} 1020 1400 0 0 {name=l188 sig_type=std_logic lab=VDD}
T {as MPO1} 1040 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1400 0 0 {name=MNO7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 1370 0 0 {name=l189 sig_type=std_logic lab=t7}
C {lab_pin.sym} 1270 1430 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1230 1400 0 0 {name=l191 sig_type=std_logic lab=n7}
C {lab_pin.sym} 1270 1400 0 0 {name=l192 sig_type=std_logic lab=VSS}
T {as MPO1} 1290 1340 0 0 0.2 0.2 {}
