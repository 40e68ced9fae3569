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
C {ipin.sym} -200 -460 0 0 {name=p8 lab=ot0}
C {ipin.sym} -200 -440 0 0 {name=p9 lab=ot1}
C {ipin.sym} -200 -420 0 0 {name=p10 lab=ot2}
C {ipin.sym} -200 -400 0 0 {name=p11 lab=ot3}
C {ipin.sym} -200 -380 0 0 {name=p12 lab=ot4}
C {ipin.sym} -200 -360 0 0 {name=p13 lab=ot5}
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
T {2x: drives the tail and four resets} 1230 40 0 0 0.2 0.2 {}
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
T {2 um: the hold settles at slow} 1030 340 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=MBAp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 930 0 1 {name=l122 sig_type=std_logic lab=ai}
C {lab_pin.sym} 180 900 0 0 {name=l123 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 900 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {equal buffers: a and b see the same load whatever the latch holds} 230 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MBAn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l125 sig_type=std_logic lab=ai}
C {lab_pin.sym} 420 930 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 900 0 0 {name=l127 sig_type=std_logic lab=a}
C {lab_pin.sym} 420 900 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {strong n: trips low, not on the common dip} 430 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MBBp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 930 0 1 {name=l130 sig_type=std_logic lab=bi}
C {lab_pin.sym} 580 900 0 0 {name=l131 sig_type=std_logic lab=b}
C {lab_pin.sym} 620 900 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MBBn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l133 sig_type=std_logic lab=bi}
C {lab_pin.sym} 820 930 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 900 0 0 {name=l135 sig_type=std_logic lab=b}
C {lab_pin.sym} 820 900 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=MQ1pa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 930 0 1 {name=l138 sig_type=std_logic lab=mq1_x}
C {lab_pin.sym} 980 900 0 0 {name=l139 sig_type=std_logic lab=bi}
C {lab_pin.sym} 1020 900 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {NOR latch holds q while ai and bi reset low} 1030 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MQ1pb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l141 sig_type=std_logic lab=mq1_x}
C {lab_pin.sym} 1220 930 0 1 {name=l142 sig_type=std_logic lab=q}
C {lab_pin.sym} 1180 900 0 0 {name=l143 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 900 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=MQ1na l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l145 sig_type=std_logic lab=q}
C {lab_pin.sym} 1420 930 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 900 0 0 {name=l147 sig_type=std_logic lab=bi}
C {lab_pin.sym} 1420 900 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MQ1nb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l149 sig_type=std_logic lab=q}
C {lab_pin.sym} 1620 930 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 900 0 0 {name=l151 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1620 900 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 900 0 0 {name=MQ2pa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 930 0 1 {name=l154 sig_type=std_logic lab=mq2_x}
C {lab_pin.sym} 1780 900 0 0 {name=l155 sig_type=std_logic lab=ai}
C {lab_pin.sym} 1820 900 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MQ2pb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l157 sig_type=std_logic lab=mq2_x}
C {lab_pin.sym} 20 1230 0 1 {name=l158 sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 1200 0 0 {name=l159 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 1200 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MQ2na l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l161 sig_type=std_logic lab=qb}
C {lab_pin.sym} 220 1230 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1200 0 0 {name=l163 sig_type=std_logic lab=ai}
C {lab_pin.sym} 220 1200 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MQ2nb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l165 sig_type=std_logic lab=qb}
C {lab_pin.sym} 420 1230 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1200 0 0 {name=l167 sig_type=std_logic lab=q}
C {lab_pin.sym} 420 1200 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MTD0p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1230 0 1 {name=l170 sig_type=std_logic lab=pb0}
C {lab_pin.sym} 580 1200 0 0 {name=l171 sig_type=std_logic lab=ot0}
C {lab_pin.sym} 620 1200 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {bit drivers scale with their caps, or a slow driver shrinks the MSB} 630 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MTD0n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l173 sig_type=std_logic lab=pb0}
C {lab_pin.sym} 820 1230 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 1200 0 0 {name=l175 sig_type=std_logic lab=ot0}
C {lab_pin.sym} 820 1200 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=MCP0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l177 sig_type=std_logic lab=pb0}
C {lab_pin.sym} 1020 1230 0 1 {name=l178 sig_type=std_logic lab=pb0}
C {lab_pin.sym} 980 1200 0 0 {name=l179 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1020 1200 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {unit MOS cap, on while its bit is high: 0.47 mV a unit at fast} 1030 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MTD1p l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l181 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1230 0 1 {name=l182 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 1180 1200 0 0 {name=l183 sig_type=std_logic lab=ot1}
C {lab_pin.sym} 1220 1200 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=MTD1n l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l185 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 1420 1230 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 1200 0 0 {name=l187 sig_type=std_logic lab=ot1}
C {lab_pin.sym} 1420 1200 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MCP1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l189 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 1620 1230 0 1 {name=l190 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 1580 1200 0 0 {name=l191 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1620 1200 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=MTD2p l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1230 0 1 {name=l194 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 1780 1200 0 0 {name=l195 sig_type=std_logic lab=ot2}
C {lab_pin.sym} 1820 1200 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MTD2n l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l197 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 20 1530 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1500 0 0 {name=l199 sig_type=std_logic lab=ot2}
C {lab_pin.sym} 20 1500 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=MCP2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=l201 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 220 1530 0 1 {name=l202 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 180 1500 0 0 {name=l203 sig_type=std_logic lab=dp}
C {lab_pin.sym} 220 1500 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MTD3p l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l205 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1530 0 1 {name=l206 sig_type=std_logic lab=pb3}
C {lab_pin.sym} 380 1500 0 0 {name=l207 sig_type=std_logic lab=ot3}
C {lab_pin.sym} 420 1500 0 1 {name=l208 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=MTD3n l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l209 sig_type=std_logic lab=pb3}
C {lab_pin.sym} 620 1530 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1500 0 0 {name=l211 sig_type=std_logic lab=ot3}
C {lab_pin.sym} 620 1500 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MCP3 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l213 sig_type=std_logic lab=pb3}
C {lab_pin.sym} 820 1530 0 1 {name=l214 sig_type=std_logic lab=pb3}
C {lab_pin.sym} 780 1500 0 0 {name=l215 sig_type=std_logic lab=dp}
C {lab_pin.sym} 820 1500 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1500 0 0 {name=MTD4p l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1530 0 1 {name=l218 sig_type=std_logic lab=pb4}
C {lab_pin.sym} 980 1500 0 0 {name=l219 sig_type=std_logic lab=ot4}
C {lab_pin.sym} 1020 1500 0 1 {name=l220 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MTD4n l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l221 sig_type=std_logic lab=pb4}
C {lab_pin.sym} 1220 1530 0 1 {name=l222 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 1500 0 0 {name=l223 sig_type=std_logic lab=ot4}
C {lab_pin.sym} 1220 1500 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1500 0 0 {name=MCP4 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 1 {name=l225 sig_type=std_logic lab=pb4}
C {lab_pin.sym} 1420 1530 0 1 {name=l226 sig_type=std_logic lab=pb4}
C {lab_pin.sym} 1380 1500 0 0 {name=l227 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1420 1500 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1500 0 0 {name=MTD5p l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l229 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1530 0 1 {name=l230 sig_type=std_logic lab=pb5}
C {lab_pin.sym} 1580 1500 0 0 {name=l231 sig_type=std_logic lab=ot5}
C {lab_pin.sym} 1620 1500 0 1 {name=l232 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1500 0 0 {name=MTD5n l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 1 {name=l233 sig_type=std_logic lab=pb5}
C {lab_pin.sym} 1820 1530 0 1 {name=l234 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 1500 0 0 {name=l235 sig_type=std_logic lab=ot5}
C {lab_pin.sym} 1820 1500 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MCP5 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l237 sig_type=std_logic lab=pb5}
C {lab_pin.sym} 20 1830 0 1 {name=l238 sig_type=std_logic lab=pb5}
C {lab_pin.sym} -20 1800 0 0 {name=l239 sig_type=std_logic lab=dp}
C {lab_pin.sym} 20 1800 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1800 0 0 {name=MRD0p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=l241 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1830 0 1 {name=l242 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 180 1800 0 0 {name=l243 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1800 0 1 {name=l244 sig_type=std_logic lab=VDD}
T {replica bank on dn, tied to code 32 so the middle code is balanced} 230 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MRD0n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l245 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 420 1830 0 1 {name=l246 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1800 0 0 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1800 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=MCN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 1 {name=l249 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 620 1830 0 1 {name=l250 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 580 1800 0 0 {name=l251 sig_type=std_logic lab=dn}
C {lab_pin.sym} 620 1800 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=MRD1p l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l253 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1830 0 1 {name=l254 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 780 1800 0 0 {name=l255 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1800 0 1 {name=l256 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1800 0 0 {name=MRD1n l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 1 {name=l257 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 1020 1830 0 1 {name=l258 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1800 0 0 {name=l259 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1800 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MCN1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l261 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 1220 1830 0 1 {name=l262 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 1180 1800 0 0 {name=l263 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1220 1800 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1800 0 0 {name=MRD2p l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 1 {name=l265 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1830 0 1 {name=l266 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 1380 1800 0 0 {name=l267 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1800 0 1 {name=l268 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=MRD2n l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l269 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 1620 1830 0 1 {name=l270 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 1800 0 0 {name=l271 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1800 0 1 {name=l272 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1800 0 0 {name=MCN2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 1 {name=l273 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 1820 1830 0 1 {name=l274 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 1780 1800 0 0 {name=l275 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1820 1800 0 1 {name=l276 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MRD3p l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l277 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2130 0 1 {name=l278 sig_type=std_logic lab=nb3}
C {lab_pin.sym} -20 2100 0 0 {name=l279 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2100 0 1 {name=l280 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2100 0 0 {name=MRD3n l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2070 0 1 {name=l281 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 220 2130 0 1 {name=l282 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 2100 0 0 {name=l283 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2100 0 1 {name=l284 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=MCN3 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l285 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 420 2130 0 1 {name=l286 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 380 2100 0 0 {name=l287 sig_type=std_logic lab=dn}
C {lab_pin.sym} 420 2100 0 1 {name=l288 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2100 0 0 {name=MRD4p l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2070 0 1 {name=l289 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 2130 0 1 {name=l290 sig_type=std_logic lab=nb4}
C {lab_pin.sym} 580 2100 0 0 {name=l291 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 2100 0 1 {name=l292 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2100 0 0 {name=MRD4n l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2070 0 1 {name=l293 sig_type=std_logic lab=nb4}
C {lab_pin.sym} 820 2130 0 1 {name=l294 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 2100 0 0 {name=l295 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2100 0 1 {name=l296 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2100 0 0 {name=MCN4 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2070 0 1 {name=l297 sig_type=std_logic lab=nb4}
C {lab_pin.sym} 1020 2130 0 1 {name=l298 sig_type=std_logic lab=nb4}
C {lab_pin.sym} 980 2100 0 0 {name=l299 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1020 2100 0 1 {name=l300 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2100 0 0 {name=MRD5p l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 1 {name=l301 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 2130 0 1 {name=l302 sig_type=std_logic lab=nb5}
C {lab_pin.sym} 1180 2100 0 0 {name=l303 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 2100 0 1 {name=l304 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2100 0 0 {name=MRD5n l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2070 0 1 {name=l305 sig_type=std_logic lab=nb5}
C {lab_pin.sym} 1420 2130 0 1 {name=l306 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 2100 0 0 {name=l307 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 2100 0 1 {name=l308 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2100 0 0 {name=MCN5 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 1 {name=l309 sig_type=std_logic lab=nb5}
C {lab_pin.sym} 1620 2130 0 1 {name=l310 sig_type=std_logic lab=nb5}
C {lab_pin.sym} 1580 2100 0 0 {name=l311 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1620 2100 0 1 {name=l312 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2100 0 0 {name=MCFP l=0.13u w=0.15u ng=1 m=96 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2070 0 1 {name=l313 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 2130 0 1 {name=l314 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 2100 0 0 {name=l315 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1820 2100 0 1 {name=l316 sig_type=std_logic lab=VSS}
T {96 fixed units set the trim step} 1830 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MCFN l=0.13u w=0.15u ng=1 m=96 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l317 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2430 0 1 {name=l318 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 2400 0 0 {name=l319 sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 2400 0 1 {name=l320 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 2400 0 0 {name=CW0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 2370 0 1 {name=l321 sig_type=std_logic lab=a}
C {lab_pin.sym} 200 2430 0 1 {name=l322 sig_type=std_logic lab=VSS}
T {wire load} 230 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 2400 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 2370 0 1 {name=l323 sig_type=std_logic lab=b}
C {lab_pin.sym} 400 2430 0 1 {name=l324 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 2400 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 2370 0 1 {name=l325 sig_type=std_logic lab=dp}
C {lab_pin.sym} 600 2430 0 1 {name=l326 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 2400 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 2370 0 1 {name=l327 sig_type=std_logic lab=dn}
C {lab_pin.sym} 800 2430 0 1 {name=l328 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 2400 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 2370 0 1 {name=l329 sig_type=std_logic lab=q}
C {lab_pin.sym} 1000 2430 0 1 {name=l330 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 2400 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 1 {name=l331 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1200 2430 0 1 {name=l332 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 2400 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 2370 0 1 {name=l333 sig_type=std_logic lab=trk}
C {lab_pin.sym} 1400 2430 0 1 {name=l334 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 2400 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 2370 0 1 {name=l335 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 1600 2430 0 1 {name=l336 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 2400 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 2370 0 1 {name=l337 sig_type=std_logic lab=ai}
C {lab_pin.sym} 1800 2430 0 1 {name=l338 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 2700 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 2670 0 1 {name=l339 sig_type=std_logic lab=bi}
C {lab_pin.sym} 0 2730 0 1 {name=l340 sig_type=std_logic lab=VSS}
