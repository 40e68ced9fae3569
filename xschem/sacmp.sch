v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -560 0 0 {name=p3 lab=clk}
C {ipin.sym} -200 -540 0 0 {name=p4 lab=inp}
C {ipin.sym} -200 -520 0 0 {name=p5 lab=inn}
C {opin.sym} -200 -500 0 0 {name=p6 lab=q}
C {opin.sym} -200 -480 0 0 {name=p7 lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MK1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {min size clock chain, four gates to the tail} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MK1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 220 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l7 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MK2p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 30 0 1 {name=l10 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 380 0 0 0 {name=l11 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MK2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 620 30 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l15 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MK3p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 30 0 1 {name=l18 sig_type=std_logic lab=cke}
C {lab_pin.sym} 780 0 0 0 {name=l19 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MK3n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 sig_type=std_logic lab=cke}
C {lab_pin.sym} 1020 30 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l23 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 1020 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MK4p l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 30 0 1 {name=l26 sig_type=std_logic lab=ckc}
C {lab_pin.sym} 1180 0 0 0 {name=l27 sig_type=std_logic lab=cke}
C {lab_pin.sym} 1220 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MK4n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l29 sig_type=std_logic lab=ckc}
C {lab_pin.sym} 1420 30 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 0 0 0 {name=l31 sig_type=std_logic lab=cke}
C {lab_pin.sym} 1420 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MHpa l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 30 0 1 {name=l34 sig_type=std_logic lab=mh_x}
C {lab_pin.sym} 1580 0 0 0 {name=l35 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1620 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {track only while clk and the latch clock are both low} 1630 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MHpb l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l37 sig_type=std_logic lab=mh_x}
C {lab_pin.sym} 1820 30 0 1 {name=l38 sig_type=std_logic lab=trk}
C {lab_pin.sym} 1780 0 0 0 {name=l39 sig_type=std_logic lab=ckc}
C {lab_pin.sym} 1820 0 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MHna l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l41 sig_type=std_logic lab=trk}
C {lab_pin.sym} 20 330 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l43 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 300 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MHnb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l45 sig_type=std_logic lab=trk}
C {lab_pin.sym} 220 330 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 300 0 0 {name=l47 sig_type=std_logic lab=ckc}
C {lab_pin.sym} 220 300 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MH2p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 330 0 1 {name=l50 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 380 300 0 0 {name=l51 sig_type=std_logic lab=trk}
C {lab_pin.sym} 420 300 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MH2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l53 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 620 330 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 300 0 0 {name=l55 sig_type=std_logic lab=trk}
C {lab_pin.sym} 620 300 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MTPn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l57 sig_type=std_logic lab=inp}
C {lab_pin.sym} 820 330 0 1 {name=l58 sig_type=std_logic lab=hp}
C {lab_pin.sym} 780 300 0 0 {name=l59 sig_type=std_logic lab=trk}
C {lab_pin.sym} 820 300 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {input track and hold: the latch kickback stays on the hold caps and returns before they reconnect} 830 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MTPp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l61 sig_type=std_logic lab=hp}
C {lab_pin.sym} 1020 330 0 1 {name=l62 sig_type=std_logic lab=inp}
C {lab_pin.sym} 980 300 0 0 {name=l63 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 1020 300 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MTNn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l65 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1220 330 0 1 {name=l66 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1180 300 0 0 {name=l67 sig_type=std_logic lab=trk}
C {lab_pin.sym} 1220 300 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MTNp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l69 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1420 330 0 1 {name=l70 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1380 300 0 0 {name=l71 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 1420 300 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=CHP model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 1 {name=l73 sig_type=std_logic lab=hp}
C {lab_pin.sym} 1600 330 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {200 fF hold, ten times the input pair gate} 1630 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 300 0 0 {name=CHN model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 270 0 1 {name=l75 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1800 330 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l77 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 630 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l79 sig_type=std_logic lab=ckc}
C {lab_pin.sym} 20 600 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {tail switch} 30 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l81 sig_type=std_logic lab=dp}
C {lab_pin.sym} 220 630 0 1 {name=l82 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 600 0 0 {name=l83 sig_type=std_logic lab=hp}
C {lab_pin.sym} 220 600 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {input pair 2 um2: 3.9 mV offset sigma with the kit's 3.9 mV um} 230 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l85 sig_type=std_logic lab=dn}
C {lab_pin.sym} 420 630 0 1 {name=l86 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 600 0 0 {name=l87 sig_type=std_logic lab=hn}
C {lab_pin.sym} 420 600 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l89 sig_type=std_logic lab=a}
C {lab_pin.sym} 620 630 0 1 {name=l90 sig_type=std_logic lab=dp}
C {lab_pin.sym} 580 600 0 0 {name=l91 sig_type=std_logic lab=b}
C {lab_pin.sym} 620 600 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {cross-coupled pair} 630 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l93 sig_type=std_logic lab=b}
C {lab_pin.sym} 820 630 0 1 {name=l94 sig_type=std_logic lab=dn}
C {lab_pin.sym} 780 600 0 0 {name=l95 sig_type=std_logic lab=a}
C {lab_pin.sym} 820 600 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 630 0 1 {name=l98 sig_type=std_logic lab=a}
C {lab_pin.sym} 980 600 0 0 {name=l99 sig_type=std_logic lab=b}
C {lab_pin.sym} 1020 600 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 630 0 1 {name=l102 sig_type=std_logic lab=b}
C {lab_pin.sym} 1180 600 0 0 {name=l103 sig_type=std_logic lab=a}
C {lab_pin.sym} 1220 600 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 630 0 1 {name=l106 sig_type=std_logic lab=a}
C {lab_pin.sym} 1380 600 0 0 {name=l107 sig_type=std_logic lab=ckc}
C {lab_pin.sym} 1420 600 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {reset while clk is low} 1430 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 630 0 1 {name=l110 sig_type=std_logic lab=b}
C {lab_pin.sym} 1580 600 0 0 {name=l111 sig_type=std_logic lab=ckc}
C {lab_pin.sym} 1620 600 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 630 0 1 {name=l114 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1780 600 0 0 {name=l115 sig_type=std_logic lab=ckc}
C {lab_pin.sym} 1820 600 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 930 0 1 {name=l118 sig_type=std_logic lab=dn}
C {lab_pin.sym} -20 900 0 0 {name=l119 sig_type=std_logic lab=ckc}
C {lab_pin.sym} 20 900 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=MSR1pa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 930 0 1 {name=l122 sig_type=std_logic lab=q}
C {lab_pin.sym} 180 900 0 0 {name=l123 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 900 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {SR latch holds q while a and b reset high} 230 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MSR1pb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 930 0 1 {name=l126 sig_type=std_logic lab=q}
C {lab_pin.sym} 380 900 0 0 {name=l127 sig_type=std_logic lab=qb}
C {lab_pin.sym} 420 900 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MSR1na l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l129 sig_type=std_logic lab=q}
C {lab_pin.sym} 620 930 0 1 {name=l130 sig_type=std_logic lab=msr1_x}
C {lab_pin.sym} 580 900 0 0 {name=l131 sig_type=std_logic lab=a}
C {lab_pin.sym} 620 900 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MSR1nb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l133 sig_type=std_logic lab=msr1_x}
C {lab_pin.sym} 820 930 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 900 0 0 {name=l135 sig_type=std_logic lab=qb}
C {lab_pin.sym} 820 900 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=MSR2pa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 930 0 1 {name=l138 sig_type=std_logic lab=qb}
C {lab_pin.sym} 980 900 0 0 {name=l139 sig_type=std_logic lab=b}
C {lab_pin.sym} 1020 900 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MSR2pb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 930 0 1 {name=l142 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1180 900 0 0 {name=l143 sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 900 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=MSR2na l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l145 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1420 930 0 1 {name=l146 sig_type=std_logic lab=msr2_x}
C {lab_pin.sym} 1380 900 0 0 {name=l147 sig_type=std_logic lab=b}
C {lab_pin.sym} 1420 900 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MSR2nb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l149 sig_type=std_logic lab=msr2_x}
C {lab_pin.sym} 1620 930 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 900 0 0 {name=l151 sig_type=std_logic lab=q}
C {lab_pin.sym} 1620 900 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 900 0 0 {name=CW0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 870 0 1 {name=l153 sig_type=std_logic lab=a}
C {lab_pin.sym} 1800 930 0 1 {name=l154 sig_type=std_logic lab=VSS}
T {wire load} 1830 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l155 sig_type=std_logic lab=b}
C {lab_pin.sym} 0 1230 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 1200 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 1170 0 1 {name=l157 sig_type=std_logic lab=dp}
C {lab_pin.sym} 200 1230 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1200 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 1170 0 1 {name=l159 sig_type=std_logic lab=dn}
C {lab_pin.sym} 400 1230 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 1170 0 1 {name=l161 sig_type=std_logic lab=q}
C {lab_pin.sym} 600 1230 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 1200 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 1170 0 1 {name=l163 sig_type=std_logic lab=qb}
C {lab_pin.sym} 800 1230 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 1200 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 1 {name=l165 sig_type=std_logic lab=trk}
C {lab_pin.sym} 1000 1230 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 1 {name=l167 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 1200 1230 0 1 {name=l168 sig_type=std_logic lab=VSS}
