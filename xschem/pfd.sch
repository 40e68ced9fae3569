v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=ref}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=fb}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=en}
C {opin.sym} -300 -300 0 0 {name=p6 lab=up}
C {opin.sym} -300 -280 0 0 {name=p7 lab=upb}
C {opin.sym} -300 -260 0 0 {name=p8 lab=dn}
C {opin.sym} -300 -240 0 0 {name=p9 lab=dnb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MU1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=Uxa}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {arm x while clk low, wide: short low pulses} 50 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MU2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 sig_type=std_logic lab=Ux}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=rst}
C {lab_pin.sym} 420 -30 0 1 {name=l7 sig_type=std_logic lab=Uxa}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {no arming during reset, as M1} 450 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MU3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=Ux}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=rst}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {reset clears x: larger slows the reset gate} 850 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MU4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=Uqb}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=Und}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {set stack} 1250 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MU5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=Und}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=Ux}
C {lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {set stack} 1650 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MU6 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l21 sig_type=std_logic lab=Uqb}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=Ux}
C {lab_pin.sym} 2020 -30 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {reset pull-up, wide: sets the reset width} 2050 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MUkn l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l25 sig_type=std_logic lab=Uqb}
C {lab_pin.sym} 2380 0 0 0 {name=l26 sig_type=std_logic lab=qu}
C {lab_pin.sym} 2420 30 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {weak keeper, long L} 2450 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MUkp l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l29 sig_type=std_logic lab=Uqb}
C {lab_pin.sym} 2780 0 0 0 {name=l30 sig_type=std_logic lab=qu}
C {lab_pin.sym} 2820 -30 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 0 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MUqn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l33 sig_type=std_logic lab=qu}
C {lab_pin.sym} -20 300 0 0 {name=l34 sig_type=std_logic lab=Uqb}
C {lab_pin.sym} 20 330 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {small: light load on qb} 50 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MUqp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l37 sig_type=std_logic lab=qu}
C {lab_pin.sym} 380 300 0 0 {name=l38 sig_type=std_logic lab=Uqb}
C {lab_pin.sym} 420 270 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 300 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MD1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l41 sig_type=std_logic lab=Dxa}
C {lab_pin.sym} 780 300 0 0 {name=l42 sig_type=std_logic lab=fb}
C {lab_pin.sym} 820 270 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 300 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {arm x while clk low, wide: short low pulses} 850 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MD2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l45 sig_type=std_logic lab=Dx}
C {lab_pin.sym} 1180 300 0 0 {name=l46 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1220 270 0 1 {name=l47 sig_type=std_logic lab=Dxa}
C {lab_pin.sym} 1220 300 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {no arming during reset, as M1} 1250 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MD3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l49 sig_type=std_logic lab=Dx}
C {lab_pin.sym} 1580 300 0 0 {name=l50 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1620 330 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 300 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {reset clears x: larger slows the reset gate} 1650 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MD4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l53 sig_type=std_logic lab=Dqb}
C {lab_pin.sym} 1980 300 0 0 {name=l54 sig_type=std_logic lab=fb}
C {lab_pin.sym} 2020 330 0 1 {name=l55 sig_type=std_logic lab=Dnd}
C {lab_pin.sym} 2020 300 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {set stack} 2050 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MD5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l57 sig_type=std_logic lab=Dnd}
C {lab_pin.sym} 2380 300 0 0 {name=l58 sig_type=std_logic lab=Dx}
C {lab_pin.sym} 2420 330 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 300 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {set stack} 2450 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 300 0 0 {name=MD6 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 330 0 1 {name=l61 sig_type=std_logic lab=Dqb}
C {lab_pin.sym} 2780 300 0 0 {name=l62 sig_type=std_logic lab=Dx}
C {lab_pin.sym} 2820 270 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 300 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {reset pull-up, wide: sets the reset width} 2850 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MDkn l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l65 sig_type=std_logic lab=Dqb}
C {lab_pin.sym} -20 600 0 0 {name=l66 sig_type=std_logic lab=qd}
C {lab_pin.sym} 20 630 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {weak keeper, long L} 50 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MDkp l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l69 sig_type=std_logic lab=Dqb}
C {lab_pin.sym} 380 600 0 0 {name=l70 sig_type=std_logic lab=qd}
C {lab_pin.sym} 420 570 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 600 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MDqn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l73 sig_type=std_logic lab=qd}
C {lab_pin.sym} 780 600 0 0 {name=l74 sig_type=std_logic lab=Dqb}
C {lab_pin.sym} 820 630 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 600 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {small: light load on qb} 850 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MDqp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l77 sig_type=std_logic lab=qd}
C {lab_pin.sym} 1180 600 0 0 {name=l78 sig_type=std_logic lab=Dqb}
C {lab_pin.sym} 1220 570 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 600 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MR1 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l81 sig_type=std_logic lab=rs1}
C {lab_pin.sym} 1580 600 0 0 {name=l82 sig_type=std_logic lab=Uqb}
C {lab_pin.sym} 1620 570 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 600 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {stacked pmos of the nor, wide} 1650 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MR2 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 1 {name=l85 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1980 600 0 0 {name=l86 sig_type=std_logic lab=Dqb}
C {lab_pin.sym} 2020 570 0 1 {name=l87 sig_type=std_logic lab=rs1}
C {lab_pin.sym} 2020 600 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {stacked pmos of the nor, wide} 2050 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=MR5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 630 0 1 {name=l89 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2380 600 0 0 {name=l90 sig_type=std_logic lab=en}
C {lab_pin.sym} 2420 570 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 600 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {en low holds rst high, not timed} 2450 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=MR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l93 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2780 600 0 0 {name=l94 sig_type=std_logic lab=Uqb}
C {lab_pin.sym} 2820 630 0 1 {name=l95 sig_type=std_logic lab=rs2}
C {lab_pin.sym} 2820 600 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {small: light load on qb} 2850 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MR4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l97 sig_type=std_logic lab=rst}
C {lab_pin.sym} -20 900 0 0 {name=l98 sig_type=std_logic lab=Dqb}
C {lab_pin.sym} 20 930 0 1 {name=l99 sig_type=std_logic lab=rs2}
C {lab_pin.sym} 20 900 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {small: light load on qb} 50 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MR6 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l101 sig_type=std_logic lab=rs2}
C {lab_pin.sym} 380 900 0 0 {name=l102 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 930 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 900 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {series en, wide} 450 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MUtgn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l105 sig_type=std_logic lab=Upg}
C {lab_pin.sym} 780 900 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 930 0 1 {name=l107 sig_type=std_logic lab=Uqb}
C {lab_pin.sym} 820 900 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {always on, 0.6 um: Upg drives the delay chain} 850 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MUtgp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l109 sig_type=std_logic lab=Upg}
C {lab_pin.sym} 1180 900 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 870 0 1 {name=l111 sig_type=std_logic lab=Uqb}
C {lab_pin.sym} 1220 900 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MDtgn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l113 sig_type=std_logic lab=Dpg}
C {lab_pin.sym} 1580 900 0 0 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 930 0 1 {name=l115 sig_type=std_logic lab=Dqb}
C {lab_pin.sym} 1620 900 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {always on, 0.6 um: Dpg drives the chain and the dn nand} 1650 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MDtgp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 930 0 1 {name=l117 sig_type=std_logic lab=Dpg}
C {lab_pin.sym} 1980 900 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 870 0 1 {name=l119 sig_type=std_logic lab=Dqb}
C {lab_pin.sym} 2020 900 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=MU1n l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=l121 sig_type=std_logic lab=U1}
C {lab_pin.sym} 2380 900 0 0 {name=l122 sig_type=std_logic lab=Upg}
C {lab_pin.sym} 2420 930 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 900 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {chain: upb spans U1 to U3, up follows U2} 2450 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 900 0 0 {name=MU1p l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 930 0 1 {name=l125 sig_type=std_logic lab=U1}
C {lab_pin.sym} 2780 900 0 0 {name=l126 sig_type=std_logic lab=Upg}
C {lab_pin.sym} 2820 870 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 900 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MU2n l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l129 sig_type=std_logic lab=U2}
C {lab_pin.sym} -20 1200 0 0 {name=l130 sig_type=std_logic lab=U1}
C {lab_pin.sym} 20 1230 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {chain, one gate delay} 50 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MU2p l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l133 sig_type=std_logic lab=U2}
C {lab_pin.sym} 380 1200 0 0 {name=l134 sig_type=std_logic lab=U1}
C {lab_pin.sym} 420 1170 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1200 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MU3n l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l137 sig_type=std_logic lab=U3}
C {lab_pin.sym} 780 1200 0 0 {name=l138 sig_type=std_logic lab=U2}
C {lab_pin.sym} 820 1230 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1200 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {chain, one gate delay} 850 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MU3p l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=l141 sig_type=std_logic lab=U3}
C {lab_pin.sym} 1180 1200 0 0 {name=l142 sig_type=std_logic lab=U2}
C {lab_pin.sym} 1220 1170 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1200 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MUa1n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l145 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1580 1200 0 0 {name=l146 sig_type=std_logic lab=U1}
C {lab_pin.sym} 1620 1230 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1200 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {upb: nor of U1 and U3, so the main switch makes first and breaks last} 1650 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MUa2n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l149 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1980 1200 0 0 {name=l150 sig_type=std_logic lab=U3}
C {lab_pin.sym} 2020 1230 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1200 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=MUa1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1230 0 1 {name=l153 sig_type=std_logic lab=Una}
C {lab_pin.sym} 2380 1200 0 0 {name=l154 sig_type=std_logic lab=U1}
C {lab_pin.sym} 2420 1170 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 1200 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {series 2 um, paired with the dn nand fall} 2450 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1200 0 0 {name=MUa2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1230 0 1 {name=l157 sig_type=std_logic lab=upb}
C {lab_pin.sym} 2780 1200 0 0 {name=l158 sig_type=std_logic lab=U3}
C {lab_pin.sym} 2820 1170 0 1 {name=l159 sig_type=std_logic lab=Una}
C {lab_pin.sym} 2820 1200 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MUin l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l161 sig_type=std_logic lab=up}
C {lab_pin.sym} -20 1500 0 0 {name=l162 sig_type=std_logic lab=U2}
C {lab_pin.sym} 20 1530 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1500 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {idle up gate from U2, inside the upb window at both ends} 50 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MUip l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=l165 sig_type=std_logic lab=up}
C {lab_pin.sym} 380 1500 0 0 {name=l166 sig_type=std_logic lab=U2}
C {lab_pin.sym} 420 1470 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1500 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MD1n l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l169 sig_type=std_logic lab=D1}
C {lab_pin.sym} 780 1500 0 0 {name=l170 sig_type=std_logic lab=Dpg}
C {lab_pin.sym} 820 1530 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1500 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {chain: dn spans Dpg to D2, dnb follows D1} 850 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MD1p l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l173 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1180 1500 0 0 {name=l174 sig_type=std_logic lab=Dpg}
C {lab_pin.sym} 1220 1470 0 1 {name=l175 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1500 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=MD2n l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l177 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1580 1500 0 0 {name=l178 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1620 1530 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1500 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {chain, one gate delay} 1650 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=MD2p l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1530 0 1 {name=l181 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1980 1500 0 0 {name=l182 sig_type=std_logic lab=D1}
C {lab_pin.sym} 2020 1470 0 1 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 1500 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1500 0 0 {name=MDa1p l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1530 0 1 {name=l185 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2380 1500 0 0 {name=l186 sig_type=std_logic lab=Dpg}
C {lab_pin.sym} 2420 1470 0 1 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 1500 0 1 {name=l188 sig_type=std_logic lab=VDD}
T {dn: nand of Dpg and D2, so the main switch makes first and breaks last} 2450 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1500 0 0 {name=MDa2p l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1530 0 1 {name=l189 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2780 1500 0 0 {name=l190 sig_type=std_logic lab=D2}
C {lab_pin.sym} 2820 1470 0 1 {name=l191 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 1500 0 1 {name=l192 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MDa1n l=0.13u w=0.44u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l193 sig_type=std_logic lab=Dna}
C {lab_pin.sym} -20 1800 0 0 {name=l194 sig_type=std_logic lab=Dpg}
C {lab_pin.sym} 20 1830 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1800 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {series 0.44 um sets the charge balance: 0.48 um gave about 2 ps more up charge at tt} 50 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MDa2n l=0.13u w=0.44u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l197 sig_type=std_logic lab=dn}
C {lab_pin.sym} 380 1800 0 0 {name=l198 sig_type=std_logic lab=D2}
C {lab_pin.sym} 420 1830 0 1 {name=l199 sig_type=std_logic lab=Dna}
C {lab_pin.sym} 420 1800 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=MDin l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l201 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 780 1800 0 0 {name=l202 sig_type=std_logic lab=D1}
C {lab_pin.sym} 820 1830 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1800 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {idle dn gate from D1, inside the dn window at both ends} 850 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MDip l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 1 {name=l205 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1180 1800 0 0 {name=l206 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1220 1770 0 1 {name=l207 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1800 0 1 {name=l208 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1600 1800 0 0 {name=Cup model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 1770 0 1 {name=l209 sig_type=std_logic lab=up}
C {lab_pin.sym} 1600 1830 0 1 {name=l210 sig_type=std_logic lab=VSS}
T {wire to cp} 1650 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1800 0 0 {name=Cupb model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 1770 0 1 {name=l211 sig_type=std_logic lab=upb}
C {lab_pin.sym} 2000 1830 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {wire to cp} 2050 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1800 0 0 {name=Cdn model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 1770 0 1 {name=l213 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2400 1830 0 1 {name=l214 sig_type=std_logic lab=VSS}
T {wire to cp} 2450 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 1800 0 0 {name=Cdnb model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2800 1770 0 1 {name=l215 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 2800 1830 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {wire to cp} 2850 1740 0 0 0.2 0.2 {}
