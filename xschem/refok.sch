v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=clk8}
C {opin.sym} -300 -340 0 0 {name=p4 lab=ref_ok}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MI1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk8}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {ckb edges 0.13 ns or less at every corner} 50 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MI1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l5 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=clk8}
C {lab_pin.sym} 620 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MI2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1220 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {ck edges 0.13 ns or less at every corner} 1250 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MI2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l13 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1780 0 0 0 {name=l14 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1820 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MHp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l17 sig_type=std_logic lab=rh}
C {lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 270 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {charge switch: drops 2.6 % of the charging voltage or less (slow)} 50 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=RH w=0.5e-6 l=17e-6 model=rppd body=VSS spiceprefix=X b=9 m=1}
C {lab_pin.sym} 600 270 0 0 {name=l21 sig_type=std_logic lab=rh}
C {lab_pin.sym} 600 330 0 0 {name=l22 sig_type=std_logic lab=th}
T {90 kOhm (101 slow, 80 fast)} 650 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=CH model=cap_cmim w=19e-6 l=19e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 1 {name=l23 sig_type=std_logic lab=th}
C {lab_pin.sym} 1200 330 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {0.54 pF: th trips 37.8 ns after clk8 stops high (47.3 slow, 30.2 fast) and peaks at 28 % of vdd while clk8 runs (fast)} 1250 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MHn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l25 sig_type=std_logic lab=th}
C {lab_pin.sym} 1780 300 0 0 {name=l26 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1820 330 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 300 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {resets th from the rail to 10 % in 3.2 ns (slow)} 1850 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MLp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l29 sig_type=std_logic lab=rl}
C {lab_pin.sym} -20 600 0 0 {name=l30 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 570 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {charge switch} 50 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RL w=0.5e-6 l=17e-6 model=rppd body=VSS spiceprefix=X b=9 m=1}
C {lab_pin.sym} 600 570 0 0 {name=l33 sig_type=std_logic lab=rl}
C {lab_pin.sym} 600 630 0 0 {name=l34 sig_type=std_logic lab=tl}
T {as RH} 650 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CL model=cap_cmim w=19e-6 l=19e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l35 sig_type=std_logic lab=tl}
C {lab_pin.sym} 1200 630 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {as CH: tl trips 37.8 ns after clk8 stops low (47.3 slow, 30.2 fast)} 1250 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MLn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l37 sig_type=std_logic lab=tl}
C {lab_pin.sym} 1780 600 0 0 {name=l38 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1820 630 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 600 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {resets tl from the rail to 10 % in 3.3 ns (slow)} 1850 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MDHn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l41 sig_type=std_logic lab=okh}
C {lab_pin.sym} -20 900 0 0 {name=l42 sig_type=std_logic lab=th}
C {lab_pin.sym} 20 930 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {trips at 52 to 52.5 % of vdd} 50 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MDHp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 1 {name=l45 sig_type=std_logic lab=okh}
C {lab_pin.sym} 580 900 0 0 {name=l46 sig_type=std_logic lab=th}
C {lab_pin.sym} 620 870 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 900 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MDLn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l49 sig_type=std_logic lab=okl}
C {lab_pin.sym} 1180 900 0 0 {name=l50 sig_type=std_logic lab=tl}
C {lab_pin.sym} 1220 930 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 900 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {trips at 52 to 52.5 % of vdd} 1250 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 900 0 0 {name=MDLp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 930 0 1 {name=l53 sig_type=std_logic lab=okl}
C {lab_pin.sym} 1780 900 0 0 {name=l54 sig_type=std_logic lab=tl}
C {lab_pin.sym} 1820 870 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 900 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MAHn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l57 sig_type=std_logic lab=nok}
C {lab_pin.sym} -20 1200 0 0 {name=l58 sig_type=std_logic lab=okh}
C {lab_pin.sym} 20 1230 0 1 {name=l59 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 1200 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {ref_ok falls 0.5 to 1.1 ns after a detector} 50 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MALn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l61 sig_type=std_logic lab=mid}
C {lab_pin.sym} 580 1200 0 0 {name=l62 sig_type=std_logic lab=okl}
C {lab_pin.sym} 620 1230 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1200 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MAHp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=l65 sig_type=std_logic lab=nok}
C {lab_pin.sym} 1180 1200 0 0 {name=l66 sig_type=std_logic lab=okh}
C {lab_pin.sym} 1220 1170 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1200 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=MALp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 1 {name=l69 sig_type=std_logic lab=nok}
C {lab_pin.sym} 1780 1200 0 0 {name=l70 sig_type=std_logic lab=okl}
C {lab_pin.sym} 1820 1170 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1200 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MOn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l73 sig_type=std_logic lab=ref_ok}
C {lab_pin.sym} -20 1500 0 0 {name=l74 sig_type=std_logic lab=nok}
C {lab_pin.sym} 20 1530 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1500 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {ref_ok edges 0.47 ns or less into the controller (slow)} 50 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=MOp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1530 0 1 {name=l77 sig_type=std_logic lab=ref_ok}
C {lab_pin.sym} 580 1500 0 0 {name=l78 sig_type=std_logic lab=nok}
C {lab_pin.sym} 620 1470 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1500 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1200 1500 0 0 {name=CW model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 1 {name=l81 sig_type=std_logic lab=ref_ok}
C {lab_pin.sym} 1200 1530 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {wire to the controller} 1250 1440 0 0 0.2 0.2 {}
T {clk8 in, both polarities} -400 -10 0 0 0.25 0.25 {}
T {high-half timer} -400 290 0 0 0.25 0.25 {}
T {low-half timer} -400 590 0 0 0.25 0.25 {}
T {detectors} -400 890 0 0 0.25 0.25 {}
T {either timer expired} -400 1190 0 0 0.25 0.25 {}
T {output} -400 1490 0 0 0.25 0.25 {}
