v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -560 0 0 {name=p3 lab=clk}
C {ipin.sym} -200 -540 0 0 {name=p4 lab=run}
C {opin.sym} -200 -520 0 0 {name=p5 lab=q}
C {opin.sym} -200 -500 0 0 {name=p6 lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MC1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {local clock, min load on the phase} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MC1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 220 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l7 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MC2p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 30 0 1 {name=l10 sig_type=std_logic lab=ck}
C {lab_pin.sym} 380 0 0 0 {name=l11 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MC2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 sig_type=std_logic lab=ck}
C {lab_pin.sym} 620 30 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l15 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MRp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 30 0 1 {name=l18 sig_type=std_logic lab=rst}
C {lab_pin.sym} 780 0 0 0 {name=l19 sig_type=std_logic lab=run}
C {lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {min size, static} 830 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MRn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1020 30 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l23 sig_type=std_logic lab=run}
C {lab_pin.sym} 1020 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MT1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 30 0 1 {name=l26 sig_type=std_logic lab=m}
C {lab_pin.sym} 1180 0 0 0 {name=l27 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1220 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {master open while clk is low} 1230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MT1p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l29 sig_type=std_logic lab=m}
C {lab_pin.sym} 1420 30 0 1 {name=l30 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1380 0 0 0 {name=l31 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1420 0 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MNpa l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 30 0 1 {name=l34 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1580 0 0 0 {name=l35 sig_type=std_logic lab=m}
C {lab_pin.sym} 1620 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MNpb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 30 0 1 {name=l38 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1780 0 0 0 {name=l39 sig_type=std_logic lab=run}
C {lab_pin.sym} 1820 0 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNna l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l41 sig_type=std_logic lab=mb}
C {lab_pin.sym} 20 330 0 1 {name=l42 sig_type=std_logic lab=mn_x}
C {lab_pin.sym} -20 300 0 0 {name=l43 sig_type=std_logic lab=m}
C {lab_pin.sym} 20 300 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MNnb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l45 sig_type=std_logic lab=mn_x}
C {lab_pin.sym} 220 330 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 300 0 0 {name=l47 sig_type=std_logic lab=run}
C {lab_pin.sym} 220 300 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MIp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 330 0 1 {name=l50 sig_type=std_logic lab=mf}
C {lab_pin.sym} 380 300 0 0 {name=l51 sig_type=std_logic lab=mb}
C {lab_pin.sym} 420 300 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MIn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l53 sig_type=std_logic lab=mf}
C {lab_pin.sym} 620 330 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 300 0 0 {name=l55 sig_type=std_logic lab=mb}
C {lab_pin.sym} 620 300 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MT2n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l57 sig_type=std_logic lab=mf}
C {lab_pin.sym} 820 330 0 1 {name=l58 sig_type=std_logic lab=m}
C {lab_pin.sym} 780 300 0 0 {name=l59 sig_type=std_logic lab=ck}
C {lab_pin.sym} 820 300 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {master keeper} 830 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MT2p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l61 sig_type=std_logic lab=m}
C {lab_pin.sym} 1020 330 0 1 {name=l62 sig_type=std_logic lab=mf}
C {lab_pin.sym} 980 300 0 0 {name=l63 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1020 300 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MT3n l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l65 sig_type=std_logic lab=mf}
C {lab_pin.sym} 1220 330 0 1 {name=l66 sig_type=std_logic lab=s}
C {lab_pin.sym} 1180 300 0 0 {name=l67 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1220 300 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {slave written from both sides at once, so q and qb switch together} 1230 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MT3p l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l69 sig_type=std_logic lab=s}
C {lab_pin.sym} 1420 330 0 1 {name=l70 sig_type=std_logic lab=mf}
C {lab_pin.sym} 1380 300 0 0 {name=l71 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1420 300 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MT4n l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l73 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1620 330 0 1 {name=l74 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1580 300 0 0 {name=l75 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1620 300 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=MT4p l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l77 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1820 330 0 1 {name=l78 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1780 300 0 0 {name=l79 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1820 300 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MK1p l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 630 0 1 {name=l82 sig_type=std_logic lab=sb}
C {lab_pin.sym} -20 600 0 0 {name=l83 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 600 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {weak keeper, overridden by the write gates} 30 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MK1n l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l85 sig_type=std_logic lab=sb}
C {lab_pin.sym} 220 630 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 600 0 0 {name=l87 sig_type=std_logic lab=s}
C {lab_pin.sym} 220 600 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MK2p l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 630 0 1 {name=l90 sig_type=std_logic lab=s}
C {lab_pin.sym} 380 600 0 0 {name=l91 sig_type=std_logic lab=sb}
C {lab_pin.sym} 420 600 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MK2n l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l93 sig_type=std_logic lab=s}
C {lab_pin.sym} 620 630 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 600 0 0 {name=l95 sig_type=std_logic lab=sb}
C {lab_pin.sym} 620 600 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MZ1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l97 sig_type=std_logic lab=s}
C {lab_pin.sym} 820 630 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 600 0 0 {name=l99 sig_type=std_logic lab=rst}
C {lab_pin.sym} 820 600 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {reset to q 0 while run is low} 830 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MZ2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 630 0 1 {name=l102 sig_type=std_logic lab=sb}
C {lab_pin.sym} 980 600 0 0 {name=l103 sig_type=std_logic lab=run}
C {lab_pin.sym} 1020 600 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MQp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 630 0 1 {name=l106 sig_type=std_logic lab=q}
C {lab_pin.sym} 1180 600 0 0 {name=l107 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1220 600 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {equal output inverters on both rails} 1230 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MQn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l109 sig_type=std_logic lab=q}
C {lab_pin.sym} 1420 630 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 600 0 0 {name=l111 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1420 600 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MQBp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 630 0 1 {name=l114 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1580 600 0 0 {name=l115 sig_type=std_logic lab=s}
C {lab_pin.sym} 1620 600 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MQBn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l117 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1820 630 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 600 0 0 {name=l119 sig_type=std_logic lab=s}
C {lab_pin.sym} 1820 600 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=CW0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=l121 sig_type=std_logic lab=s}
C {lab_pin.sym} 0 930 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {wire load} 30 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 900 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 870 0 1 {name=l123 sig_type=std_logic lab=sb}
C {lab_pin.sym} 200 930 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 900 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 870 0 1 {name=l125 sig_type=std_logic lab=m}
C {lab_pin.sym} 400 930 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 900 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 870 0 1 {name=l127 sig_type=std_logic lab=q}
C {lab_pin.sym} 600 930 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 900 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 870 0 1 {name=l129 sig_type=std_logic lab=qb}
C {lab_pin.sym} 800 930 0 1 {name=l130 sig_type=std_logic lab=VSS}
