v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=tap8}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=en_pfd}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=tap3}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=tap5}
C {opin.sym} -400 -240 0 0 {name=p9 lab=early}
C {opin.sym} -400 -220 0 0 {name=p10 lab=late}
C {opin.sym} -400 -200 0 0 {name=p11 lab=harm}
T {copies of the pfd receivers on the pin and tap 8: the window sees the edges the pfd sees, while a load on the pfd's own receivers moved its zero by 12.6 ps (loop bench step run, slow, 300 MHz)} 0 -180 0 0 0.2 0.2 {}
C {ref_pfd.sym} 200 -100 0 0 {name=Xrr}
C {lab_pin.sym} 100 -100 0 0 {name=lrr1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 -80 0 0 {name=lrr2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 -60 0 0 {name=lrr3 sig_type=std_logic lab=ref}
C {lab_pin.sym} 300 -100 0 1 {name=lrr4 sig_type=std_logic lab=refd}
C {ref_pfd.sym} 600 -100 0 0 {name=Xrf}
C {lab_pin.sym} 500 -100 0 0 {name=lrf1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -80 0 0 {name=lrf2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 -60 0 0 {name=lrf3 sig_type=std_logic lab=tap8}
C {lab_pin.sym} 700 -100 0 1 {name=lrf4 sig_type=std_logic lab=fb}
T {window inputs} 0 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=Mp_rn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l1 sig_type=std_logic lab=refd}
C {lab_pin.sym} 320 0 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 30 0 0 {name=l4 sig_type=std_logic lab=rn}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mn_rn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l5 sig_type=std_logic lab=refd}
C {lab_pin.sym} 620 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -30 0 0 {name=l7 sig_type=std_logic lab=rn}
C {lab_pin.sym} 620 30 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=Mp_rb l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l9 sig_type=std_logic lab=rn}
C {lab_pin.sym} 920 0 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 30 0 0 {name=l12 sig_type=std_logic lab=rb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Mn_rb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1220 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1220 30 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=Mp_rx l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l17 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1520 0 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 30 0 0 {name=l20 sig_type=std_logic lab=rx}
T {clocks the edge count from refd, so both sides of the count pass a pfd receiver} 1540 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=Mn_rx l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l21 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1820 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -30 0 0 {name=l23 sig_type=std_logic lab=rx}
C {lab_pin.sym} 1820 30 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=Mp_fn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l25 sig_type=std_logic lab=fb}
C {lab_pin.sym} 2120 0 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -30 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 30 0 0 {name=l28 sig_type=std_logic lab=fn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=Mn_fn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l29 sig_type=std_logic lab=fb}
C {lab_pin.sym} 20 250 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 220 0 0 {name=l31 sig_type=std_logic lab=fn}
C {lab_pin.sym} 20 280 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=Mp_fbb l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 250 0 0 {name=l33 sig_type=std_logic lab=fn}
C {lab_pin.sym} 320 250 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 220 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 280 0 0 {name=l36 sig_type=std_logic lab=fbb}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=Mn_fbb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 250 0 0 {name=l37 sig_type=std_logic lab=fn}
C {lab_pin.sym} 620 250 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 220 0 0 {name=l39 sig_type=std_logic lab=fbb}
C {lab_pin.sym} 620 280 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 250 0 0 {name=Mp_fs l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 250 0 0 {name=l41 sig_type=std_logic lab=fn}
C {lab_pin.sym} 920 250 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 220 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 280 0 0 {name=l44 sig_type=std_logic lab=fs}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=Mn_fs l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 250 0 0 {name=l45 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1220 250 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 220 0 0 {name=l47 sig_type=std_logic lab=fs}
C {lab_pin.sym} 1220 280 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 250 0 0 {name=Cw_rx model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 220 0 0 {name=l49 sig_type=std_logic lab=rx}
C {lab_pin.sym} 1500 280 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {window clocks} 1800 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 250 0 0 {name=Mp_cn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 250 0 0 {name=l51 sig_type=std_logic lab=refd}
C {lab_pin.sym} 2120 250 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 220 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 280 0 0 {name=l54 sig_type=std_logic lab=cn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=Mn_cn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l55 sig_type=std_logic lab=refd}
C {lab_pin.sym} 20 500 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 470 0 0 {name=l57 sig_type=std_logic lab=cn}
C {lab_pin.sym} 20 530 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=Mp_cb l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 500 0 0 {name=l59 sig_type=std_logic lab=cn}
C {lab_pin.sym} 320 500 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 470 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 530 0 0 {name=l62 sig_type=std_logic lab=cb}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=Mn_cb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l63 sig_type=std_logic lab=cn}
C {lab_pin.sym} 620 500 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 470 0 0 {name=l65 sig_type=std_logic lab=cb}
C {lab_pin.sym} 620 530 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=Mp_gn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 500 0 0 {name=l67 sig_type=std_logic lab=fb}
C {lab_pin.sym} 920 500 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 470 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 530 0 0 {name=l70 sig_type=std_logic lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=Mn_gn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 500 0 0 {name=l71 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1220 500 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 470 0 0 {name=l73 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 530 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=Mp_gb l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 500 0 0 {name=l75 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1520 500 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 470 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 530 0 0 {name=l78 sig_type=std_logic lab=gb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=Mn_gb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 500 0 0 {name=l79 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1820 500 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 470 0 0 {name=l81 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1820 530 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 500 0 0 {name=Cd_cn model=cparasitic C=7.1f spiceprefix=X}
C {lab_pin.sym} 2100 470 0 0 {name=l83 sig_type=std_logic lab=cn}
C {lab_pin.sym} 2100 530 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {slows the flop clocks, which trims the window} 2130 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 750 0 0 {name=Cd_cb model=cparasitic C=7.1f spiceprefix=X}
C {lab_pin.sym} 0 720 0 0 {name=l85 sig_type=std_logic lab=cb}
C {lab_pin.sym} 0 780 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 750 0 0 {name=Cd_gn model=cparasitic C=7.1f spiceprefix=X}
C {lab_pin.sym} 300 720 0 0 {name=l87 sig_type=std_logic lab=gn}
C {lab_pin.sym} 300 780 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 750 0 0 {name=Cd_gb model=cparasitic C=7.1f spiceprefix=X}
C {lab_pin.sym} 600 720 0 0 {name=l89 sig_type=std_logic lab=gb}
C {lab_pin.sym} 600 780 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 900 750 0 0 {name=R_early w=0.5e-6 l=6.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 720 0 0 {name=l91 sig_type=std_logic lab=fbb}
C {lab_pin.sym} 900 780 0 0 {name=l92 sig_type=std_logic lab=fbr}
T {with 4 fF sets most of the window: early and late set 33 to 50 ps from zero (lockdet bench, every corner, schematic)} 930 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 750 0 0 {name=R_late w=0.5e-6 l=6.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 720 0 0 {name=l93 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1200 780 0 0 {name=l94 sig_type=std_logic lab=rbr}
C {sg13g2_pr/cap_cpara.sym} 1500 750 0 0 {name=Cr_early model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1500 720 0 0 {name=l95 sig_type=std_logic lab=fbr}
C {lab_pin.sym} 1500 780 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 750 0 0 {name=Cr_late model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1800 720 0 0 {name=l97 sig_type=std_logic lab=rbr}
C {lab_pin.sym} 1800 780 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {master-slave flops with keepers, so a flag near its edge resolves} 2100 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=Mn_early_tm l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l99 sig_type=std_logic lab=cn}
C {lab_pin.sym} 20 1000 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 970 0 0 {name=l101 sig_type=std_logic lab=early_m1}
C {lab_pin.sym} 20 1030 0 0 {name=l102 sig_type=std_logic lab=fbr}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=Mp_early_tm l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1000 0 0 {name=l103 sig_type=std_logic lab=cb}
C {lab_pin.sym} 320 1000 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 970 0 0 {name=l105 sig_type=std_logic lab=fbr}
C {lab_pin.sym} 320 1030 0 0 {name=l106 sig_type=std_logic lab=early_m1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=Mn_early_im l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1000 0 0 {name=l107 sig_type=std_logic lab=early_m1}
C {lab_pin.sym} 620 1000 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 970 0 0 {name=l109 sig_type=std_logic lab=early_m2}
C {lab_pin.sym} 620 1030 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=Mp_early_im l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1000 0 0 {name=l111 sig_type=std_logic lab=early_m1}
C {lab_pin.sym} 920 1000 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 970 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1030 0 0 {name=l114 sig_type=std_logic lab=early_m2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=Mn_early_km l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1000 0 0 {name=l115 sig_type=std_logic lab=early_m2}
C {lab_pin.sym} 1220 1000 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 970 0 0 {name=l117 sig_type=std_logic lab=early_m3}
C {lab_pin.sym} 1220 1030 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=Mp_early_km l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1000 0 0 {name=l119 sig_type=std_logic lab=early_m2}
C {lab_pin.sym} 1520 1000 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 970 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1030 0 0 {name=l122 sig_type=std_logic lab=early_m3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=Mn_early_tkm l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1000 0 0 {name=l123 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1820 1000 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 970 0 0 {name=l125 sig_type=std_logic lab=early_m1}
C {lab_pin.sym} 1820 1030 0 0 {name=l126 sig_type=std_logic lab=early_m3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1000 0 0 {name=Mp_early_tkm l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1000 0 0 {name=l127 sig_type=std_logic lab=cn}
C {lab_pin.sym} 2120 1000 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 970 0 0 {name=l129 sig_type=std_logic lab=early_m3}
C {lab_pin.sym} 2120 1030 0 0 {name=l130 sig_type=std_logic lab=early_m1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=Mn_early_ts l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1250 0 0 {name=l131 sig_type=std_logic lab=cb}
C {lab_pin.sym} 20 1250 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1220 0 0 {name=l133 sig_type=std_logic lab=early_s1}
C {lab_pin.sym} 20 1280 0 0 {name=l134 sig_type=std_logic lab=early_m2}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1250 0 0 {name=Mp_early_ts l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1250 0 0 {name=l135 sig_type=std_logic lab=cn}
C {lab_pin.sym} 320 1250 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1220 0 0 {name=l137 sig_type=std_logic lab=early_m2}
C {lab_pin.sym} 320 1280 0 0 {name=l138 sig_type=std_logic lab=early_s1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1250 0 0 {name=Mn_early_is l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1250 0 0 {name=l139 sig_type=std_logic lab=early_s1}
C {lab_pin.sym} 620 1250 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1220 0 0 {name=l141 sig_type=std_logic lab=early}
C {lab_pin.sym} 620 1280 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1250 0 0 {name=Mp_early_is l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1250 0 0 {name=l143 sig_type=std_logic lab=early_s1}
C {lab_pin.sym} 920 1250 0 0 {name=l144 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1220 0 0 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1280 0 0 {name=l146 sig_type=std_logic lab=early}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1250 0 0 {name=Mn_early_ks l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1250 0 0 {name=l147 sig_type=std_logic lab=early}
C {lab_pin.sym} 1220 1250 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1220 0 0 {name=l149 sig_type=std_logic lab=early_s2}
C {lab_pin.sym} 1220 1280 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1250 0 0 {name=Mp_early_ks l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1250 0 0 {name=l151 sig_type=std_logic lab=early}
C {lab_pin.sym} 1520 1250 0 0 {name=l152 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1220 0 0 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1280 0 0 {name=l154 sig_type=std_logic lab=early_s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1250 0 0 {name=Mn_early_tks l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1250 0 0 {name=l155 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1820 1250 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1220 0 0 {name=l157 sig_type=std_logic lab=early_s1}
C {lab_pin.sym} 1820 1280 0 0 {name=l158 sig_type=std_logic lab=early_s2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1250 0 0 {name=Mp_early_tks l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1250 0 0 {name=l159 sig_type=std_logic lab=cb}
C {lab_pin.sym} 2120 1250 0 0 {name=l160 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 1220 0 0 {name=l161 sig_type=std_logic lab=early_s2}
C {lab_pin.sym} 2120 1280 0 0 {name=l162 sig_type=std_logic lab=early_s1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=Mn_late_tm l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l163 sig_type=std_logic lab=gn}
C {lab_pin.sym} 20 1500 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1470 0 0 {name=l165 sig_type=std_logic lab=late_m1}
C {lab_pin.sym} 20 1530 0 0 {name=l166 sig_type=std_logic lab=rbr}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1500 0 0 {name=Mp_late_tm l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1500 0 0 {name=l167 sig_type=std_logic lab=gb}
C {lab_pin.sym} 320 1500 0 0 {name=l168 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1470 0 0 {name=l169 sig_type=std_logic lab=rbr}
C {lab_pin.sym} 320 1530 0 0 {name=l170 sig_type=std_logic lab=late_m1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=Mn_late_im l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1500 0 0 {name=l171 sig_type=std_logic lab=late_m1}
C {lab_pin.sym} 620 1500 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1470 0 0 {name=l173 sig_type=std_logic lab=late_m2}
C {lab_pin.sym} 620 1530 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1500 0 0 {name=Mp_late_im l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1500 0 0 {name=l175 sig_type=std_logic lab=late_m1}
C {lab_pin.sym} 920 1500 0 0 {name=l176 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1470 0 0 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1530 0 0 {name=l178 sig_type=std_logic lab=late_m2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=Mn_late_km l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1500 0 0 {name=l179 sig_type=std_logic lab=late_m2}
C {lab_pin.sym} 1220 1500 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1470 0 0 {name=l181 sig_type=std_logic lab=late_m3}
C {lab_pin.sym} 1220 1530 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=Mp_late_km l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1500 0 0 {name=l183 sig_type=std_logic lab=late_m2}
C {lab_pin.sym} 1520 1500 0 0 {name=l184 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1470 0 0 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1530 0 0 {name=l186 sig_type=std_logic lab=late_m3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1500 0 0 {name=Mn_late_tkm l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1500 0 0 {name=l187 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1820 1500 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1470 0 0 {name=l189 sig_type=std_logic lab=late_m1}
C {lab_pin.sym} 1820 1530 0 0 {name=l190 sig_type=std_logic lab=late_m3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1500 0 0 {name=Mp_late_tkm l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1500 0 0 {name=l191 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2120 1500 0 0 {name=l192 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 1470 0 0 {name=l193 sig_type=std_logic lab=late_m3}
C {lab_pin.sym} 2120 1530 0 0 {name=l194 sig_type=std_logic lab=late_m1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1750 0 0 {name=Mn_late_ts l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1750 0 0 {name=l195 sig_type=std_logic lab=gb}
C {lab_pin.sym} 20 1750 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1720 0 0 {name=l197 sig_type=std_logic lab=late_s1}
C {lab_pin.sym} 20 1780 0 0 {name=l198 sig_type=std_logic lab=late_m2}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1750 0 0 {name=Mp_late_ts l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1750 0 0 {name=l199 sig_type=std_logic lab=gn}
C {lab_pin.sym} 320 1750 0 0 {name=l200 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1720 0 0 {name=l201 sig_type=std_logic lab=late_m2}
C {lab_pin.sym} 320 1780 0 0 {name=l202 sig_type=std_logic lab=late_s1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1750 0 0 {name=Mn_late_is l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1750 0 0 {name=l203 sig_type=std_logic lab=late_s1}
C {lab_pin.sym} 620 1750 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1720 0 0 {name=l205 sig_type=std_logic lab=late}
C {lab_pin.sym} 620 1780 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1750 0 0 {name=Mp_late_is l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1750 0 0 {name=l207 sig_type=std_logic lab=late_s1}
C {lab_pin.sym} 920 1750 0 0 {name=l208 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1720 0 0 {name=l209 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1780 0 0 {name=l210 sig_type=std_logic lab=late}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1750 0 0 {name=Mn_late_ks l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1750 0 0 {name=l211 sig_type=std_logic lab=late}
C {lab_pin.sym} 1220 1750 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1720 0 0 {name=l213 sig_type=std_logic lab=late_s2}
C {lab_pin.sym} 1220 1780 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1750 0 0 {name=Mp_late_ks l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1750 0 0 {name=l215 sig_type=std_logic lab=late}
C {lab_pin.sym} 1520 1750 0 0 {name=l216 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1720 0 0 {name=l217 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1780 0 0 {name=l218 sig_type=std_logic lab=late_s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1750 0 0 {name=Mn_late_tks l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1750 0 0 {name=l219 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1820 1750 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1720 0 0 {name=l221 sig_type=std_logic lab=late_s1}
C {lab_pin.sym} 1820 1780 0 0 {name=l222 sig_type=std_logic lab=late_s2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1750 0 0 {name=Mp_late_tks l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1750 0 0 {name=l223 sig_type=std_logic lab=gb}
C {lab_pin.sym} 2120 1750 0 0 {name=l224 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 1720 0 0 {name=l225 sig_type=std_logic lab=late_s2}
C {lab_pin.sym} 2120 1780 0 0 {name=l226 sig_type=std_logic lab=late_s1}
T {tap 3 high and tap 5 low on ref rising} 0 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2000 0 0 {name=Mp_ref1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2000 0 0 {name=l227 sig_type=std_logic lab=ref}
C {lab_pin.sym} 320 2000 0 0 {name=l228 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1970 0 0 {name=l229 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 2030 0 0 {name=l230 sig_type=std_logic lab=ref1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2000 0 0 {name=Mn_ref1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2000 0 0 {name=l231 sig_type=std_logic lab=ref}
C {lab_pin.sym} 620 2000 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1970 0 0 {name=l233 sig_type=std_logic lab=ref1}
C {lab_pin.sym} 620 2030 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2000 0 0 {name=Mp_ck l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 2000 0 0 {name=l235 sig_type=std_logic lab=ref1}
C {lab_pin.sym} 920 2000 0 0 {name=l236 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1970 0 0 {name=l237 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 2030 0 0 {name=l238 sig_type=std_logic lab=ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=Mn_ck l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2000 0 0 {name=l239 sig_type=std_logic lab=ref1}
C {lab_pin.sym} 1220 2000 0 0 {name=l240 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1970 0 0 {name=l241 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1220 2030 0 0 {name=l242 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 2000 0 0 {name=Cw_ck model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1970 0 0 {name=l243 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1500 2030 0 0 {name=l244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2000 0 0 {name=Mp_tap3_1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2000 0 0 {name=l245 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 1820 2000 0 0 {name=l246 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1970 0 0 {name=l247 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 2030 0 0 {name=l248 sig_type=std_logic lab=tap3_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2000 0 0 {name=Mn_tap3_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 2000 0 0 {name=l249 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 2120 2000 0 0 {name=l250 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1970 0 0 {name=l251 sig_type=std_logic lab=tap3_1}
C {lab_pin.sym} 2120 2030 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2250 0 0 {name=Mp_t3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2250 0 0 {name=l253 sig_type=std_logic lab=tap3_1}
C {lab_pin.sym} 20 2250 0 0 {name=l254 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2220 0 0 {name=l255 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2280 0 0 {name=l256 sig_type=std_logic lab=t3}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2250 0 0 {name=Mn_t3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2250 0 0 {name=l257 sig_type=std_logic lab=tap3_1}
C {lab_pin.sym} 320 2250 0 0 {name=l258 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2220 0 0 {name=l259 sig_type=std_logic lab=t3}
C {lab_pin.sym} 320 2280 0 0 {name=l260 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 2250 0 0 {name=Cw_t3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 2220 0 0 {name=l261 sig_type=std_logic lab=t3}
C {lab_pin.sym} 600 2280 0 0 {name=l262 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2250 0 0 {name=Mp_tap5_1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 2250 0 0 {name=l263 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 920 2250 0 0 {name=l264 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 2220 0 0 {name=l265 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 2280 0 0 {name=l266 sig_type=std_logic lab=tap5_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2250 0 0 {name=Mn_tap5_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2250 0 0 {name=l267 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 1220 2250 0 0 {name=l268 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2220 0 0 {name=l269 sig_type=std_logic lab=tap5_1}
C {lab_pin.sym} 1220 2280 0 0 {name=l270 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2250 0 0 {name=Mp_t5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2250 0 0 {name=l271 sig_type=std_logic lab=tap5_1}
C {lab_pin.sym} 1520 2250 0 0 {name=l272 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 2220 0 0 {name=l273 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 2280 0 0 {name=l274 sig_type=std_logic lab=t5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2250 0 0 {name=Mn_t5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2250 0 0 {name=l275 sig_type=std_logic lab=tap5_1}
C {lab_pin.sym} 1820 2250 0 0 {name=l276 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 2220 0 0 {name=l277 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1820 2280 0 0 {name=l278 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 2250 0 0 {name=Cw_t5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 2220 0 0 {name=l279 sig_type=std_logic lab=t5}
C {lab_pin.sym} 2100 2280 0 0 {name=l280 sig_type=std_logic lab=VSS}
C {tspc.sym} 0 2500 0 0 {name=Xtap3}
C {lab_pin.sym} -80 2500 0 0 {name=l281 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 2520 0 0 {name=l282 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 2540 0 0 {name=l283 sig_type=std_logic lab=ck}
C {lab_pin.sym} -80 2560 0 0 {name=l284 sig_type=std_logic lab=t3}
C {lab_pin.sym} 80 2500 0 0 {name=l285 sig_type=std_logic lab=h3}
C {tspc.sym} 300 2500 0 0 {name=Xtap5}
C {lab_pin.sym} 220 2500 0 0 {name=l286 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 2520 0 0 {name=l287 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2540 0 0 {name=l288 sig_type=std_logic lab=ck}
C {lab_pin.sym} 220 2560 0 0 {name=l289 sig_type=std_logic lab=t5}
C {lab_pin.sym} 380 2500 0 0 {name=l290 sig_type=std_logic lab=h5}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2500 0 0 {name=Mp_h3n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2500 0 0 {name=l291 sig_type=std_logic lab=h3}
C {lab_pin.sym} 620 2500 0 0 {name=l292 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 2470 0 0 {name=l293 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 2530 0 0 {name=l294 sig_type=std_logic lab=h3n}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2500 0 0 {name=Mn_h3n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 2500 0 0 {name=l295 sig_type=std_logic lab=h3}
C {lab_pin.sym} 920 2500 0 0 {name=l296 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 2470 0 0 {name=l297 sig_type=std_logic lab=h3n}
C {lab_pin.sym} 920 2530 0 0 {name=l298 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2500 0 0 {name=Mp_hs_a l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 2500 0 0 {name=l299 sig_type=std_logic lab=h3n}
C {lab_pin.sym} 1220 2500 0 0 {name=l300 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 2470 0 0 {name=l301 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 2530 0 0 {name=l302 sig_type=std_logic lab=hs_mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2500 0 0 {name=Mp_hs_b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2500 0 0 {name=l303 sig_type=std_logic lab=h5}
C {lab_pin.sym} 1520 2500 0 0 {name=l304 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 2470 0 0 {name=l305 sig_type=std_logic lab=hs_mid}
C {lab_pin.sym} 1520 2530 0 0 {name=l306 sig_type=std_logic lab=hs}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2500 0 0 {name=Mn_hs_a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2500 0 0 {name=l307 sig_type=std_logic lab=h3n}
C {lab_pin.sym} 1820 2500 0 0 {name=l308 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 2470 0 0 {name=l309 sig_type=std_logic lab=hs}
C {lab_pin.sym} 1820 2530 0 0 {name=l310 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2500 0 0 {name=Mn_hs_b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 2500 0 0 {name=l311 sig_type=std_logic lab=h5}
C {lab_pin.sym} 2120 2500 0 0 {name=l312 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 2470 0 0 {name=l313 sig_type=std_logic lab=hs}
C {lab_pin.sym} 2120 2530 0 0 {name=l314 sig_type=std_logic lab=VSS}
T {period check: a second refd edge between en_pfd and fb's first edge is a harmonic, held until en_pfd falls} 0 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2750 0 0 {name=Mp_enb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2750 0 0 {name=l315 sig_type=std_logic lab=en_pfd}
C {lab_pin.sym} 320 2750 0 0 {name=l316 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 2720 0 0 {name=l317 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 2780 0 0 {name=l318 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2750 0 0 {name=Mn_enb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2750 0 0 {name=l319 sig_type=std_logic lab=en_pfd}
C {lab_pin.sym} 620 2750 0 0 {name=l320 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 2720 0 0 {name=l321 sig_type=std_logic lab=enb}
C {lab_pin.sym} 620 2780 0 0 {name=l322 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2750 0 0 {name=Mp_en l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 2750 0 0 {name=l323 sig_type=std_logic lab=enb}
C {lab_pin.sym} 920 2750 0 0 {name=l324 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 2720 0 0 {name=l325 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 2780 0 0 {name=l326 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2750 0 0 {name=Mn_en l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2750 0 0 {name=l327 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 2750 0 0 {name=l328 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2720 0 0 {name=l329 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 2780 0 0 {name=l330 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2750 0 0 {name=Mp_sb_en l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2750 0 0 {name=l331 sig_type=std_logic lab=en}
C {lab_pin.sym} 1520 2750 0 0 {name=l332 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 2720 0 0 {name=l333 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 2780 0 0 {name=l334 sig_type=std_logic lab=sb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2750 0 0 {name=Mp_sb_seen l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2750 0 0 {name=l335 sig_type=std_logic lab=seen}
C {lab_pin.sym} 1820 2750 0 0 {name=l336 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 2720 0 0 {name=l337 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 2780 0 0 {name=l338 sig_type=std_logic lab=sb_mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2750 0 0 {name=Mp_sb_fs l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 2750 0 0 {name=l339 sig_type=std_logic lab=fs}
C {lab_pin.sym} 2120 2750 0 0 {name=l340 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 2720 0 0 {name=l341 sig_type=std_logic lab=sb_mid}
C {lab_pin.sym} 2120 2780 0 0 {name=l342 sig_type=std_logic lab=sb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=Mn_sb_en l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3000 0 0 {name=l343 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 3000 0 0 {name=l344 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2970 0 0 {name=l345 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 3030 0 0 {name=l346 sig_type=std_logic lab=sb_low}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3000 0 0 {name=Mn_sb_seen l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3000 0 0 {name=l347 sig_type=std_logic lab=seen}
C {lab_pin.sym} 320 3000 0 0 {name=l348 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2970 0 0 {name=l349 sig_type=std_logic lab=sb_low}
C {lab_pin.sym} 320 3030 0 0 {name=l350 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3000 0 0 {name=Mn_sb_fs l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 3000 0 0 {name=l351 sig_type=std_logic lab=fs}
C {lab_pin.sym} 620 3000 0 0 {name=l352 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 2970 0 0 {name=l353 sig_type=std_logic lab=sb_low}
C {lab_pin.sym} 620 3030 0 0 {name=l354 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3000 0 0 {name=Mp_seen l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 3000 0 0 {name=l355 sig_type=std_logic lab=sb}
C {lab_pin.sym} 920 3000 0 0 {name=l356 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 2970 0 0 {name=l357 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 3030 0 0 {name=l358 sig_type=std_logic lab=seen}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3000 0 0 {name=Mn_seen l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 3000 0 0 {name=l359 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1220 3000 0 0 {name=l360 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2970 0 0 {name=l361 sig_type=std_logic lab=seen}
C {lab_pin.sym} 1220 3030 0 0 {name=l362 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3000 0 0 {name=Mp_an_en l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 3000 0 0 {name=l363 sig_type=std_logic lab=en}
C {lab_pin.sym} 1520 3000 0 0 {name=l364 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 2970 0 0 {name=l365 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 3030 0 0 {name=l366 sig_type=std_logic lab=anb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3000 0 0 {name=Mp_an_sb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 3000 0 0 {name=l367 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1820 3000 0 0 {name=l368 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 2970 0 0 {name=l369 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 3030 0 0 {name=l370 sig_type=std_logic lab=anb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3000 0 0 {name=Mn_an_en l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 3000 0 0 {name=l371 sig_type=std_logic lab=en}
C {lab_pin.sym} 2120 3000 0 0 {name=l372 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 2970 0 0 {name=l373 sig_type=std_logic lab=anb}
C {lab_pin.sym} 2120 3030 0 0 {name=l374 sig_type=std_logic lab=an_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3250 0 0 {name=Mn_an_sb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3250 0 0 {name=l375 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 3250 0 0 {name=l376 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3220 0 0 {name=l377 sig_type=std_logic lab=an_mid}
C {lab_pin.sym} 20 3280 0 0 {name=l378 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3250 0 0 {name=Mp_a_in l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3250 0 0 {name=l379 sig_type=std_logic lab=anb}
C {lab_pin.sym} 320 3250 0 0 {name=l380 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 3220 0 0 {name=l381 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 3280 0 0 {name=l382 sig_type=std_logic lab=a_in}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3250 0 0 {name=Mn_a_in l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 3250 0 0 {name=l383 sig_type=std_logic lab=anb}
C {lab_pin.sym} 620 3250 0 0 {name=l384 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 3220 0 0 {name=l385 sig_type=std_logic lab=a_in}
C {lab_pin.sym} 620 3280 0 0 {name=l386 sig_type=std_logic lab=VSS}
C {tspc.sym} 900 3250 0 0 {name=Xcount}
C {lab_pin.sym} 820 3250 0 0 {name=l387 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 3270 0 0 {name=l388 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 3290 0 0 {name=l389 sig_type=std_logic lab=rx}
C {lab_pin.sym} 820 3310 0 0 {name=l390 sig_type=std_logic lab=a_in}
C {lab_pin.sym} 980 3250 0 0 {name=l391 sig_type=std_logic lab=once}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3250 0 0 {name=Mp_hn_en l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 3250 0 0 {name=l392 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 3250 0 0 {name=l393 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 3220 0 0 {name=l394 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 3280 0 0 {name=l395 sig_type=std_logic lab=hnb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3250 0 0 {name=Mp_hn_hp l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 3250 0 0 {name=l396 sig_type=std_logic lab=hp}
C {lab_pin.sym} 1520 3250 0 0 {name=l397 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 3220 0 0 {name=l398 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 3280 0 0 {name=l399 sig_type=std_logic lab=hn_mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3250 0 0 {name=Mp_hn_once l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 3250 0 0 {name=l400 sig_type=std_logic lab=once}
C {lab_pin.sym} 1820 3250 0 0 {name=l401 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 3220 0 0 {name=l402 sig_type=std_logic lab=hn_mid}
C {lab_pin.sym} 1820 3280 0 0 {name=l403 sig_type=std_logic lab=hnb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3250 0 0 {name=Mp_hn_sb l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 3250 0 0 {name=l404 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2120 3250 0 0 {name=l405 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 3220 0 0 {name=l406 sig_type=std_logic lab=hn_mid}
C {lab_pin.sym} 2120 3280 0 0 {name=l407 sig_type=std_logic lab=hnb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3500 0 0 {name=Mn_hn_en l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3500 0 0 {name=l408 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 3500 0 0 {name=l409 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3470 0 0 {name=l410 sig_type=std_logic lab=hnb}
C {lab_pin.sym} 20 3530 0 0 {name=l411 sig_type=std_logic lab=hn_low}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3500 0 0 {name=Mn_hn_hp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3500 0 0 {name=l412 sig_type=std_logic lab=hp}
C {lab_pin.sym} 320 3500 0 0 {name=l413 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 3470 0 0 {name=l414 sig_type=std_logic lab=hn_low}
C {lab_pin.sym} 320 3530 0 0 {name=l415 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3500 0 0 {name=Mn_hn_once l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 3500 0 0 {name=l416 sig_type=std_logic lab=once}
C {lab_pin.sym} 620 3500 0 0 {name=l417 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 3470 0 0 {name=l418 sig_type=std_logic lab=hn_low}
C {lab_pin.sym} 620 3530 0 0 {name=l419 sig_type=std_logic lab=hn_and}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3500 0 0 {name=Mn_hn_sb l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 3500 0 0 {name=l420 sig_type=std_logic lab=sb}
C {lab_pin.sym} 920 3500 0 0 {name=l421 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 3470 0 0 {name=l422 sig_type=std_logic lab=hn_and}
C {lab_pin.sym} 920 3530 0 0 {name=l423 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3500 0 0 {name=Mp_h_in l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 3500 0 0 {name=l424 sig_type=std_logic lab=hnb}
C {lab_pin.sym} 1220 3500 0 0 {name=l425 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 3470 0 0 {name=l426 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 3530 0 0 {name=l427 sig_type=std_logic lab=h_in}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3500 0 0 {name=Mn_h_in l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 3500 0 0 {name=l428 sig_type=std_logic lab=hnb}
C {lab_pin.sym} 1520 3500 0 0 {name=l429 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 3470 0 0 {name=l430 sig_type=std_logic lab=h_in}
C {lab_pin.sym} 1520 3530 0 0 {name=l431 sig_type=std_logic lab=VSS}
C {tspc.sym} 1800 3500 0 0 {name=Xheld}
C {lab_pin.sym} 1720 3500 0 0 {name=l432 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 3520 0 0 {name=l433 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 3540 0 0 {name=l434 sig_type=std_logic lab=rx}
C {lab_pin.sym} 1720 3560 0 0 {name=l435 sig_type=std_logic lab=h_in}
C {lab_pin.sym} 1880 3500 0 0 {name=l436 sig_type=std_logic lab=hp}
T {harm} 2100 3500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3750 0 0 {name=Mp_hb_hs l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 3750 0 0 {name=l437 sig_type=std_logic lab=hs}
C {lab_pin.sym} 20 3750 0 0 {name=l438 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3720 0 0 {name=l439 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3780 0 0 {name=l440 sig_type=std_logic lab=hb_mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3750 0 0 {name=Mp_hb_hp l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3750 0 0 {name=l441 sig_type=std_logic lab=hp}
C {lab_pin.sym} 320 3750 0 0 {name=l442 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 3720 0 0 {name=l443 sig_type=std_logic lab=hb_mid}
C {lab_pin.sym} 320 3780 0 0 {name=l444 sig_type=std_logic lab=harmb}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3750 0 0 {name=Mn_hb_hs l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 3750 0 0 {name=l445 sig_type=std_logic lab=hs}
C {lab_pin.sym} 620 3750 0 0 {name=l446 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 3720 0 0 {name=l447 sig_type=std_logic lab=harmb}
C {lab_pin.sym} 620 3780 0 0 {name=l448 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3750 0 0 {name=Mn_hb_hp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 3750 0 0 {name=l449 sig_type=std_logic lab=hp}
C {lab_pin.sym} 920 3750 0 0 {name=l450 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 3720 0 0 {name=l451 sig_type=std_logic lab=harmb}
C {lab_pin.sym} 920 3780 0 0 {name=l452 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3750 0 0 {name=Mp_harm l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 3750 0 0 {name=l453 sig_type=std_logic lab=harmb}
C {lab_pin.sym} 1220 3750 0 0 {name=l454 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 3720 0 0 {name=l455 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 3780 0 0 {name=l456 sig_type=std_logic lab=harm}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3750 0 0 {name=Mn_harm l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 3750 0 0 {name=l457 sig_type=std_logic lab=harmb}
C {lab_pin.sym} 1520 3750 0 0 {name=l458 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 3720 0 0 {name=l459 sig_type=std_logic lab=harm}
C {lab_pin.sym} 1520 3780 0 0 {name=l460 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 3750 0 0 {name=Cw_hs model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 3720 0 0 {name=l461 sig_type=std_logic lab=hs}
C {lab_pin.sym} 1800 3780 0 0 {name=l462 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 3750 0 0 {name=Cw_h3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 3720 0 0 {name=l463 sig_type=std_logic lab=h3}
C {lab_pin.sym} 2100 3780 0 0 {name=l464 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 4000 0 0 {name=Cw_h5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 3970 0 0 {name=l465 sig_type=std_logic lab=h5}
C {lab_pin.sym} 0 4030 0 0 {name=l466 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 4000 0 0 {name=Cw_h3n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 3970 0 0 {name=l467 sig_type=std_logic lab=h3n}
C {lab_pin.sym} 300 4030 0 0 {name=l468 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 4000 0 0 {name=Cw_once model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 3970 0 0 {name=l469 sig_type=std_logic lab=once}
C {lab_pin.sym} 600 4030 0 0 {name=l470 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 4000 0 0 {name=Cw_hp model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 3970 0 0 {name=l471 sig_type=std_logic lab=hp}
C {lab_pin.sym} 900 4030 0 0 {name=l472 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 4000 0 0 {name=Cw_sb model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 3970 0 0 {name=l473 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1200 4030 0 0 {name=l474 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 4000 0 0 {name=Cw_seen model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 3970 0 0 {name=l475 sig_type=std_logic lab=seen}
C {lab_pin.sym} 1500 4030 0 0 {name=l476 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 4000 0 0 {name=Cw_early model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 3970 0 0 {name=l477 sig_type=std_logic lab=early}
C {lab_pin.sym} 1800 4030 0 0 {name=l478 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 4000 0 0 {name=Cw_late model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 3970 0 0 {name=l479 sig_type=std_logic lab=late}
C {lab_pin.sym} 2100 4030 0 0 {name=l480 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 4250 0 0 {name=Cw_harm model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 4220 0 0 {name=l481 sig_type=std_logic lab=harm}
C {lab_pin.sym} 0 4280 0 0 {name=l482 sig_type=std_logic lab=VSS}
