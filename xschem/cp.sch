v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=up}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=upb}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=dn}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=dnb}
C {iopin.sym} -300 -280 0 0 {name=p7 lab=ib}
C {ipin.sym} -300 -260 0 0 {name=p8 lab=preset}
C {iopin.sym} -300 -240 0 0 {name=p9 lab=vpre}
C {iopin.sym} -300 -220 0 0 {name=p10 lab=vctrl}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {pmos unit 8/1: 10 uA at about 0.2 V overdrive} 50 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 sig_type=std_logic lab=nb}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=gp}
C {lab_pin.sym} 420 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {copies the pump's unit current to the nmos diode} 450 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=nb}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=nb}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {nmos unit 2/1: the pump's unit current, so the amplifiers scale with Icp} 850 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPup l=1u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l13 sig_type=std_logic lab=su}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=gup}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {Icp: 16 to 29 uA over the window (cp bench, tt, schematic)} 1250 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MSu1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l17 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1620 -30 0 1 {name=l19 sig_type=std_logic lab=su}
C {lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {steering, Lmin, narrow: at 2 um the zero-error charge tilted about 4 ps over the window (tt)} 1650 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MSu2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l21 sig_type=std_logic lab=vx}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=up}
C {lab_pin.sym} 2020 -30 0 1 {name=l23 sig_type=std_logic lab=su}
C {lab_pin.sym} 2020 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {idle branch, same as MSu1} 2050 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MNdn l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l25 sig_type=std_logic lab=sd}
C {lab_pin.sym} 2380 0 0 0 {name=l26 sig_type=std_logic lab=gdn}
C {lab_pin.sym} 2420 30 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {Icp: m must equal MPup, MPrp and MNrp} 2450 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MSd1 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l29 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2780 0 0 0 {name=l30 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2820 30 0 1 {name=l31 sig_type=std_logic lab=sd}
C {lab_pin.sym} 2820 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {steering, Lmin, half of MSu1} 2850 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MSd2 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l33 sig_type=std_logic lab=vx}
C {lab_pin.sym} -20 300 0 0 {name=l34 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 20 330 0 1 {name=l35 sig_type=std_logic lab=sd}
C {lab_pin.sym} 20 300 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {idle branch, same as MSd1} 50 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MPrp l=1u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l37 sig_type=std_logic lab=sur}
C {lab_pin.sym} 380 300 0 0 {name=l38 sig_type=std_logic lab=gp}
C {lab_pin.sym} 420 270 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 300 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {replica of MPup} 450 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MSr1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l41 sig_type=std_logic lab=vr}
C {lab_pin.sym} 780 300 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 270 0 1 {name=l43 sig_type=std_logic lab=sur}
C {lab_pin.sym} 820 300 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {always on, copies MSu1} 850 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MSr2 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l45 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1180 300 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 330 0 1 {name=l47 sig_type=std_logic lab=sdr}
C {lab_pin.sym} 1220 300 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {always on, copies MSd1} 1250 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MNrp l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l49 sig_type=std_logic lab=sdr}
C {lab_pin.sym} 1580 300 0 0 {name=l50 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1620 330 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 300 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {copies MNdn} 1650 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 300 0 0 {name=CR model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 1 {name=l53 sig_type=std_logic lab=vr}
C {lab_pin.sym} 2000 330 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {0.6 pF: dominant pole of the replica loop} 2050 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MA1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l55 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2380 300 0 0 {name=l56 sig_type=std_logic lab=vr}
C {lab_pin.sym} 2420 330 0 1 {name=l57 sig_type=std_logic lab=ta}
C {lab_pin.sym} 2420 300 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {wide pair: input near 0.5 V at the cold corner} 2450 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MA2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l59 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2780 300 0 0 {name=l60 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2820 330 0 1 {name=l61 sig_type=std_logic lab=ta}
C {lab_pin.sym} 2820 300 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {pair, as MA1} 2850 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MAt l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l63 sig_type=std_logic lab=ta}
C {lab_pin.sym} -20 600 0 0 {name=l64 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 630 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {tail equal to Icp, so the pair stays balanced across the window} 50 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MA3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l67 sig_type=std_logic lab=a1}
C {lab_pin.sym} 380 600 0 0 {name=l68 sig_type=std_logic lab=a1}
C {lab_pin.sym} 420 570 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 600 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {diode loads: low gain, fast} 450 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MA4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l71 sig_type=std_logic lab=a2}
C {lab_pin.sym} 780 600 0 0 {name=l72 sig_type=std_logic lab=a2}
C {lab_pin.sym} 820 570 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 600 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {diode load, as MA3} 850 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MA5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l75 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1180 600 0 0 {name=l76 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1220 570 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 600 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {copies the a1 current to vbn} 1250 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MA6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l79 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1580 600 0 0 {name=l80 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1620 630 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 600 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {matches the sink unit, so vbn tracks it} 1650 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MB1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l83 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1980 600 0 0 {name=l84 sig_type=std_logic lab=vx}
C {lab_pin.sym} 2020 630 0 1 {name=l85 sig_type=std_logic lab=tb}
C {lab_pin.sym} 2020 600 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {buffer first stage, fed back from vx; tail twice Icp} 2050 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MB2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l87 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2380 600 0 0 {name=l88 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2420 630 0 1 {name=l89 sig_type=std_logic lab=tb}
C {lab_pin.sym} 2420 600 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {pair, vctrl input} 2450 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=MBt l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l91 sig_type=std_logic lab=tb}
C {lab_pin.sym} 2780 600 0 0 {name=l92 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2820 630 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 600 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {4 nmos units} 2850 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MB3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l95 sig_type=std_logic lab=b1}
C {lab_pin.sym} -20 900 0 0 {name=l96 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 870 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 900 0 1 {name=l98 sig_type=std_logic lab=VDD}
T {mirror load} 50 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MB4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l99 sig_type=std_logic lab=o1}
C {lab_pin.sym} 380 900 0 0 {name=l100 sig_type=std_logic lab=b1}
C {lab_pin.sym} 420 870 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 900 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {mirror load, drives o1} 450 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MB5 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l103 sig_type=std_logic lab=vx}
C {lab_pin.sym} 780 900 0 0 {name=l104 sig_type=std_logic lab=o1}
C {lab_pin.sym} 820 870 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 900 0 1 {name=l106 sig_type=std_logic lab=VDD}
T {second stage: twice MB3 in width and current, so o1 sits at b1 and the offset stays flat} 850 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MB6a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l107 sig_type=std_logic lab=vx}
C {lab_pin.sym} 1180 900 0 0 {name=l108 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 930 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 900 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {4 nmos units, twice Icp: sinks a whole idle current} 1250 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MB6b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l111 sig_type=std_logic lab=vx}
C {lab_pin.sym} 1580 900 0 0 {name=l112 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1620 930 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 900 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MB6c l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l115 sig_type=std_logic lab=vx}
C {lab_pin.sym} 1980 900 0 0 {name=l116 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2020 930 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 900 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=MB6d l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=l119 sig_type=std_logic lab=vx}
C {lab_pin.sym} 2380 900 0 0 {name=l120 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2420 930 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 900 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2800 900 0 0 {name=CC model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 870 0 1 {name=l123 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2800 930 0 1 {name=l124 sig_type=std_logic lab=vx}
T {about 0.15 pF Miller capacitor} 2850 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CX model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l125 sig_type=std_logic lab=vx}
C {lab_pin.sym} 0 1230 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {0.1 pF: buffer load pole} 50 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MI1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l127 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 380 1200 0 0 {name=l128 sig_type=std_logic lab=preset}
C {lab_pin.sym} 420 1230 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1200 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {unit inverter} 450 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MI1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1230 0 1 {name=l131 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 780 1200 0 0 {name=l132 sig_type=std_logic lab=preset}
C {lab_pin.sym} 820 1170 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1200 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MT1n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l135 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1180 1200 0 0 {name=l136 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1220 1230 0 1 {name=l137 sig_type=std_logic lab=vpre}
C {lab_pin.sym} 1220 1200 0 1 {name=l138 sig_type=std_logic lab=VSS}
T {preset switch: charges Cf in a few ns} 1250 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MT1p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 1 {name=l139 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1580 1200 0 0 {name=l140 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 1620 1170 0 1 {name=l141 sig_type=std_logic lab=vpre}
C {lab_pin.sym} 1620 1200 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MT2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l143 sig_type=std_logic lab=gup}
C {lab_pin.sym} 1980 1200 0 0 {name=l144 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 2020 1230 0 1 {name=l145 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2020 1200 0 1 {name=l146 sig_type=std_logic lab=VSS}
T {gate pass: no dc current, small} 2050 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=MT2p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1230 0 1 {name=l147 sig_type=std_logic lab=gup}
C {lab_pin.sym} 2380 1200 0 0 {name=l148 sig_type=std_logic lab=preset}
C {lab_pin.sym} 2420 1170 0 1 {name=l149 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2420 1200 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1200 0 0 {name=MT3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1230 0 1 {name=l151 sig_type=std_logic lab=gup}
C {lab_pin.sym} 2780 1200 0 0 {name=l152 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 2820 1170 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 1200 0 1 {name=l154 sig_type=std_logic lab=VDD}
T {preset: up source off} 2850 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MT4n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l155 sig_type=std_logic lab=gdn}
C {lab_pin.sym} -20 1500 0 0 {name=l156 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 20 1530 0 1 {name=l157 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1500 0 1 {name=l158 sig_type=std_logic lab=VSS}
T {gate pass: no dc current, small} 50 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MT4p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=l159 sig_type=std_logic lab=gdn}
C {lab_pin.sym} 380 1500 0 0 {name=l160 sig_type=std_logic lab=preset}
C {lab_pin.sym} 420 1470 0 1 {name=l161 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 1500 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MT5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l163 sig_type=std_logic lab=gdn}
C {lab_pin.sym} 780 1500 0 0 {name=l164 sig_type=std_logic lab=preset}
C {lab_pin.sym} 820 1530 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1500 0 1 {name=l166 sig_type=std_logic lab=VSS}
T {preset: down sink off} 850 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1500 0 0 {name=CF model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 1 {name=l167 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1200 1530 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {Cf: 26 x 26 um, about 1 pF, sets the loop gain with Icp} 1250 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1500 0 0 {name=Csu model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 1470 0 1 {name=l169 sig_type=std_logic lab=su}
C {lab_pin.sym} 1600 1530 0 1 {name=l170 sig_type=std_logic lab=VSS}
T {wire} 1650 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1500 0 0 {name=Csd model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 1470 0 1 {name=l171 sig_type=std_logic lab=sd}
C {lab_pin.sym} 2000 1530 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {wire} 2050 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1500 0 0 {name=Csur model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 1470 0 1 {name=l173 sig_type=std_logic lab=sur}
C {lab_pin.sym} 2400 1530 0 1 {name=l174 sig_type=std_logic lab=VSS}
T {wire} 2450 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 1500 0 0 {name=Csdr model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2800 1470 0 1 {name=l175 sig_type=std_logic lab=sdr}
C {lab_pin.sym} 2800 1530 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {wire} 2850 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=Cgup model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1770 0 1 {name=l177 sig_type=std_logic lab=gup}
C {lab_pin.sym} 0 1830 0 1 {name=l178 sig_type=std_logic lab=VSS}
T {wire} 50 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1800 0 0 {name=Cgdn model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 1770 0 1 {name=l179 sig_type=std_logic lab=gdn}
C {lab_pin.sym} 400 1830 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {wire} 450 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MPt l=1u w=5.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l300 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2100 0 0 {name=l301 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 2130 0 1 {name=l302 sig_type=std_logic lab=db}
C {lab_pin.sym} 20 2100 0 1 {name=l303 sig_type=std_logic lab=VDD}
T {0.7 of a bias unit into the vpre replica} 50 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=MRb l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l304 sig_type=std_logic lab=db}
C {lab_pin.sym} 380 2100 0 0 {name=l305 sig_type=std_logic lab=vpre}
C {lab_pin.sym} 420 2130 0 1 {name=l306 sig_type=std_logic lab=vs}
C {lab_pin.sym} 420 2100 0 1 {name=l307 sig_type=std_logic lab=VSS}
T {replica at vpre: MRs moves vs until it carries MPt's current} 450 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2100 0 0 {name=MRa l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2070 0 1 {name=l308 sig_type=std_logic lab=gp}
C {lab_pin.sym} 780 2100 0 0 {name=l309 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 820 2130 0 1 {name=l310 sig_type=std_logic lab=vs}
C {lab_pin.sym} 820 2100 0 1 {name=l311 sig_type=std_logic lab=VSS}
T {replica at vctrl: with MRf, Icp runs 0.76 to 1.36 times its vpre value across the window (cp bench, tt, schematic)} 850 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=MRs l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 1 {name=l312 sig_type=std_logic lab=vs}
C {lab_pin.sym} 1180 2100 0 0 {name=l313 sig_type=std_logic lab=db}
C {lab_pin.sym} 1220 2130 0 1 {name=l314 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2100 0 1 {name=l315 sig_type=std_logic lab=VSS}
T {sinks all three replicas} 1250 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2100 0 0 {name=MPg l=1u w=14.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 1 {name=l316 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 2100 0 0 {name=l317 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1620 2130 0 1 {name=l318 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1620 2100 0 1 {name=l319 sig_type=std_logic lab=VDD}
T {gp diode of MRa and MRf, 1.8 pump units wide: Icp at vpre is 21 uA (cp bench, tt, schematic)} 1650 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2100 0 0 {name=MRf l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 1 {name=l320 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1980 2100 0 0 {name=l321 sig_type=std_logic lab=vpre}
C {lab_pin.sym} 2020 2130 0 1 {name=l322 sig_type=std_logic lab=vs}
C {lab_pin.sym} 2020 2100 0 1 {name=l323 sig_type=std_logic lab=VSS}
T {floor: 1.5 times MRb's current at any vctrl, so Icp stays at 16 uA or more (cp bench, tt and slow)} 2050 2040 0 0 0.2 0.2 {}
