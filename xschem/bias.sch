v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=en}
C {opin.sym} -300 -340 0 0 {name=p4 lab=ibcp}
C {opin.sym} -300 -320 0 0 {name=p5 lab=ibamp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {nmos unit 2/1} 50 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=n2}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=rs}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {4 units over the resistor} 450 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=0.5e-6 l=24e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l9 sig_type=std_logic lab=rs}
C {lab_pin.sym} 800 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {about 12.5 kOhm: sets 10 uA at tt} 850 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l11 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1180 0 0 0 {name=l12 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {pmos unit 8/1} 1250 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l15 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1580 0 0 0 {name=l16 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 0 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {pmos unit} 1650 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MS1 l=8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l19 sig_type=std_logic lab=st}
C {lab_pin.sym} 1980 0 0 0 {name=l20 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 0 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {very weak pull-up} 2050 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l23 sig_type=std_logic lab=st}
C {lab_pin.sym} 2380 0 0 0 {name=l24 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2420 30 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {strong: st low once n1 is up} 2450 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MS3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l27 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2780 0 0 0 {name=l28 sig_type=std_logic lab=st}
C {lab_pin.sym} 2820 30 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 0 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {kick: pulls the pmos gates down} 2850 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MI1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l31 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 300 0 0 {name=l32 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 330 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {unit inverter} 50 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MI1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l35 sig_type=std_logic lab=enb}
C {lab_pin.sym} 380 300 0 0 {name=l36 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 270 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 300 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l39 sig_type=std_logic lab=n1}
C {lab_pin.sym} 780 300 0 0 {name=l40 sig_type=std_logic lab=enb}
C {lab_pin.sym} 820 330 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {off: nmos gates low} 850 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MD2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l43 sig_type=std_logic lab=st}
C {lab_pin.sym} 1180 300 0 0 {name=l44 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 330 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {off: no kick} 1250 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MD3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 1 {name=l47 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1580 300 0 0 {name=l48 sig_type=std_logic lab=en}
C {lab_pin.sym} 1620 270 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 300 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {off: pmos gates high} 1650 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MO1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l51 sig_type=std_logic lab=ibcp}
C {lab_pin.sym} 1980 300 0 0 {name=l52 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2020 330 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 300 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {nmos unit: 10 uA sink} 2050 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MO2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l55 sig_type=std_logic lab=ibamp}
C {lab_pin.sym} 2380 300 0 0 {name=l56 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2420 330 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 300 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {nmos unit: 10 uA sink} 2450 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 300 0 0 {name=Cn1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2800 270 0 1 {name=l59 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2800 330 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {wire} 2850 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=Cn2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l61 sig_type=std_logic lab=n2}
C {lab_pin.sym} 0 630 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {wire} 50 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 600 0 0 {name=Crs model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l63 sig_type=std_logic lab=rs}
C {lab_pin.sym} 400 630 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {wire} 450 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=Cst model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l65 sig_type=std_logic lab=st}
C {lab_pin.sym} 800 630 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {wire} 850 540 0 0 0.2 0.2 {}
