v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=tap3}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=tap5}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=tap8}
C {opin.sym} -400 -280 0 0 {name=p7 lab=early}
C {opin.sym} -400 -260 0 0 {name=p8 lab=late}
C {opin.sym} -400 -240 0 0 {name=p9 lab=harm}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mp_ref1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 0 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l4 sig_type=std_logic lab=ref1}
T {input buffers alike on all four, so their delays cancel} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Mn_ref1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 100 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 70 0 0 {name=l7 sig_type=std_logic lab=ref1}
C {lab_pin.sym} 20 130 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 0 0 0 {name=Mp_ck l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 130 0 0 0 {name=l9 sig_type=std_logic lab=ref1}
C {lab_pin.sym} 170 0 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 170 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 170 30 0 0 {name=l12 sig_type=std_logic lab=ck}
T {drives three flop clocks on ck} 190 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 100 0 0 {name=Mn_ck l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 130 100 0 0 {name=l13 sig_type=std_logic lab=ref1}
C {lab_pin.sym} 170 100 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 170 70 0 0 {name=l15 sig_type=std_logic lab=ck}
C {lab_pin.sym} 170 130 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 250 50 0 0 {name=Cw_ck model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 250 20 0 0 {name=l17 sig_type=std_logic lab=ck}
C {lab_pin.sym} 250 80 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Mp_tap8_1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l19 sig_type=std_logic lab=tap8}
C {lab_pin.sym} 420 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -30 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l22 sig_type=std_logic lab=tap8_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=Mn_tap8_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l23 sig_type=std_logic lab=tap8}
C {lab_pin.sym} 420 100 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 70 0 0 {name=l25 sig_type=std_logic lab=tap8_1}
C {lab_pin.sym} 420 130 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 0 0 0 {name=Mp_t8 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 530 0 0 0 {name=l27 sig_type=std_logic lab=tap8_1}
C {lab_pin.sym} 570 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 570 -30 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 570 30 0 0 {name=l30 sig_type=std_logic lab=t8}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 100 0 0 {name=Mn_t8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 530 100 0 0 {name=l31 sig_type=std_logic lab=tap8_1}
C {lab_pin.sym} 570 100 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 570 70 0 0 {name=l33 sig_type=std_logic lab=t8}
C {lab_pin.sym} 570 130 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 650 50 0 0 {name=Cw_t8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 650 20 0 0 {name=l35 sig_type=std_logic lab=t8}
C {lab_pin.sym} 650 80 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=Mp_tap3_1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l37 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 820 0 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -30 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 30 0 0 {name=l40 sig_type=std_logic lab=tap3_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=Mn_tap3_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l41 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 820 100 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 70 0 0 {name=l43 sig_type=std_logic lab=tap3_1}
C {lab_pin.sym} 820 130 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 0 0 0 {name=Mp_t3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 930 0 0 0 {name=l45 sig_type=std_logic lab=tap3_1}
C {lab_pin.sym} 970 0 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 970 -30 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 970 30 0 0 {name=l48 sig_type=std_logic lab=t3}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 100 0 0 {name=Mn_t3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 930 100 0 0 {name=l49 sig_type=std_logic lab=tap3_1}
C {lab_pin.sym} 970 100 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 970 70 0 0 {name=l51 sig_type=std_logic lab=t3}
C {lab_pin.sym} 970 130 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1050 50 0 0 {name=Cw_t3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1050 20 0 0 {name=l53 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1050 80 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mp_tap5_1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l55 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 1220 0 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -30 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 30 0 0 {name=l58 sig_type=std_logic lab=tap5_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=Mn_tap5_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 100 0 0 {name=l59 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 1220 100 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 70 0 0 {name=l61 sig_type=std_logic lab=tap5_1}
C {lab_pin.sym} 1220 130 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 0 0 0 {name=Mp_t5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1330 0 0 0 {name=l63 sig_type=std_logic lab=tap5_1}
C {lab_pin.sym} 1370 0 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1370 -30 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1370 30 0 0 {name=l66 sig_type=std_logic lab=t5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 100 0 0 {name=Mn_t5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1330 100 0 0 {name=l67 sig_type=std_logic lab=tap5_1}
C {lab_pin.sym} 1370 100 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1370 70 0 0 {name=l69 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1370 130 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1450 50 0 0 {name=Cw_t5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1450 20 0 0 {name=l71 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1450 80 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=Mp_ckd_1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l73 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 400 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 370 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l76 sig_type=std_logic lab=ckd_1}
T {late edge of the window} 40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=Mn_ckd_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l77 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 500 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 470 0 0 {name=l79 sig_type=std_logic lab=ckd_1}
C {lab_pin.sym} 20 530 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 450 0 0 {name=Cd_ckd_1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 100 420 0 0 {name=l81 sig_type=std_logic lab=ckd_1}
C {lab_pin.sym} 100 480 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {trims the window edge to 40 ps at tt} 130 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 400 0 0 {name=Mp_ckd l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 400 0 0 {name=l83 sig_type=std_logic lab=ckd_1}
C {lab_pin.sym} 270 400 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 370 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 430 0 0 {name=l86 sig_type=std_logic lab=ckd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 500 0 0 {name=Mn_ckd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 500 0 0 {name=l87 sig_type=std_logic lab=ckd_1}
C {lab_pin.sym} 270 500 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 470 0 0 {name=l89 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 270 530 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 350 450 0 0 {name=Cd_ckd model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 350 420 0 0 {name=l91 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 350 480 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 650 0 0 {name=Mp_t8d_1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 650 0 0 {name=l93 sig_type=std_logic lab=t8}
C {lab_pin.sym} 20 650 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 620 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 680 0 0 {name=l96 sig_type=std_logic lab=t8d_1}
T {early edge of the window} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=Mn_t8d_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 750 0 0 {name=l97 sig_type=std_logic lab=t8}
C {lab_pin.sym} 20 750 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 720 0 0 {name=l99 sig_type=std_logic lab=t8d_1}
C {lab_pin.sym} 20 780 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 700 0 0 {name=Cd_t8d_1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 100 670 0 0 {name=l101 sig_type=std_logic lab=t8d_1}
C {lab_pin.sym} 100 730 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {trims the window edge to 40 ps at tt} 130 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 650 0 0 {name=Mp_t8d l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 650 0 0 {name=l103 sig_type=std_logic lab=t8d_1}
C {lab_pin.sym} 270 650 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 620 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 680 0 0 {name=l106 sig_type=std_logic lab=t8d}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 750 0 0 {name=Mn_t8d l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 750 0 0 {name=l107 sig_type=std_logic lab=t8d_1}
C {lab_pin.sym} 270 750 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 720 0 0 {name=l109 sig_type=std_logic lab=t8d}
C {lab_pin.sym} 270 780 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 350 700 0 0 {name=Cd_t8d model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 350 670 0 0 {name=l111 sig_type=std_logic lab=t8d}
C {lab_pin.sym} 350 730 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {tspc.sym} 800 400 0 0 {name=Xearly}
C {lab_pin.sym} 720 400 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 420 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 440 0 0 {name=l115 sig_type=std_logic lab=ck}
C {lab_pin.sym} 720 460 0 0 {name=l116 sig_type=std_logic lab=t8d}
C {lab_pin.sym} 880 400 0 0 {name=l117 sig_type=std_logic lab=early}
T {tap 8 already high a window before ref} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 650 0 0 {name=Mp_t8n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 530 650 0 0 {name=l118 sig_type=std_logic lab=t8}
C {lab_pin.sym} 570 650 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 570 620 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 570 680 0 0 {name=l121 sig_type=std_logic lab=t8n}
T {late flop samples a falling edge} 590 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 750 0 0 {name=Mn_t8n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 530 750 0 0 {name=l122 sig_type=std_logic lab=t8}
C {lab_pin.sym} 570 750 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 570 720 0 0 {name=l124 sig_type=std_logic lab=t8n}
C {lab_pin.sym} 570 780 0 0 {name=l125 sig_type=std_logic lab=VSS}
T {a rising D just after clk still flips a TSPC, a falling one does not} 550 800 0 0 0.2 0.2 {}
C {tspc.sym} 800 600 0 0 {name=Xlate}
C {lab_pin.sym} 720 600 0 0 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 620 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 640 0 0 {name=l128 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 720 660 0 0 {name=l129 sig_type=std_logic lab=t8n}
C {lab_pin.sym} 880 600 0 0 {name=l130 sig_type=std_logic lab=late}
T {tap 8 still low a window after ref} 740 550 0 0 0.2 0.2 {}
C {tspc.sym} 800 800 0 0 {name=Xtap3}
C {lab_pin.sym} 720 800 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 820 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 840 0 0 {name=l133 sig_type=std_logic lab=ck}
C {lab_pin.sym} 720 860 0 0 {name=l134 sig_type=std_logic lab=t3}
C {lab_pin.sym} 880 800 0 0 {name=l135 sig_type=std_logic lab=h3}
C {tspc.sym} 800 1000 0 0 {name=Xtap5}
C {lab_pin.sym} 720 1000 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 1020 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1040 0 0 {name=l138 sig_type=std_logic lab=ck}
C {lab_pin.sym} 720 1060 0 0 {name=l139 sig_type=std_logic lab=t5}
C {lab_pin.sym} 880 1000 0 0 {name=l140 sig_type=std_logic lab=h5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=Mp_h3n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 800 0 0 {name=l141 sig_type=std_logic lab=h3}
C {lab_pin.sym} 1220 800 0 0 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 770 0 0 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 830 0 0 {name=l144 sig_type=std_logic lab=h3n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=Mn_h3n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=l145 sig_type=std_logic lab=h3}
C {lab_pin.sym} 1220 900 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 870 0 0 {name=l147 sig_type=std_logic lab=h3n}
C {lab_pin.sym} 1220 930 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=Mp_nor_a l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 800 0 0 {name=l149 sig_type=std_logic lab=h3n}
C {lab_pin.sym} 1520 800 0 0 {name=l150 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 770 0 0 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 830 0 0 {name=l152 sig_type=std_logic lab=nor_mid}
T {series pair, twice the width} 1540 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=Mp_nor_b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 900 0 0 {name=l153 sig_type=std_logic lab=h5}
C {lab_pin.sym} 1520 900 0 0 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 870 0 0 {name=l155 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 1520 930 0 0 {name=l156 sig_type=std_logic lab=harm}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=Mn_nor_a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1000 0 0 {name=l157 sig_type=std_logic lab=h3n}
C {lab_pin.sym} 1520 1000 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 970 0 0 {name=l159 sig_type=std_logic lab=harm}
C {lab_pin.sym} 1520 1030 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1000 0 0 {name=Mn_nor_b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1000 0 0 {name=l161 sig_type=std_logic lab=h5}
C {lab_pin.sym} 1720 1000 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 970 0 0 {name=l163 sig_type=std_logic lab=harm}
C {lab_pin.sym} 1720 1030 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1900 400 0 0 {name=Cw_t8n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1900 370 0 0 {name=l165 sig_type=std_logic lab=t8n}
C {lab_pin.sym} 1900 430 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1900 500 0 0 {name=Cw_h3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1900 470 0 0 {name=l167 sig_type=std_logic lab=h3}
C {lab_pin.sym} 1900 530 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1900 600 0 0 {name=Cw_h5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1900 570 0 0 {name=l169 sig_type=std_logic lab=h5}
C {lab_pin.sym} 1900 630 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1900 700 0 0 {name=Cw_h3n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1900 670 0 0 {name=l171 sig_type=std_logic lab=h3n}
C {lab_pin.sym} 1900 730 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1900 800 0 0 {name=Cw_late model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1900 770 0 0 {name=l173 sig_type=std_logic lab=late}
C {lab_pin.sym} 1900 830 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1900 900 0 0 {name=Cw_harm model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1900 870 0 0 {name=l175 sig_type=std_logic lab=harm}
C {lab_pin.sym} 1900 930 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1900 1000 0 0 {name=Cw_early model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1900 970 0 0 {name=l177 sig_type=std_logic lab=early}
C {lab_pin.sym} 1900 1030 0 0 {name=l178 sig_type=std_logic lab=VSS}
