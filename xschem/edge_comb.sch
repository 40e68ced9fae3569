v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=s}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=s_nx}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=r}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=r_nx}
C {opin.sym} -400 -280 0 0 {name=p7 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPSX l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=sxb}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=s_nx}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {input like a NAND input, so odd and even taps load alike} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=MNSX l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l5 sig_type=std_logic lab=sxb}
C {lab_pin.sym} 270 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 0 0 0 {name=l7 sig_type=std_logic lab=s_nx}
C {lab_pin.sym} 270 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {as MPSX} 290 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPRX l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 30 0 0 {name=l10 sig_type=std_logic lab=rxb}
C {lab_pin.sym} 480 0 0 0 {name=l11 sig_type=std_logic lab=r_nx}
C {lab_pin.sym} 520 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {as MPSX} 540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=MNRX l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l13 sig_type=std_logic lab=rxb}
C {lab_pin.sym} 770 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 730 0 0 0 {name=l15 sig_type=std_logic lab=r_nx}
C {lab_pin.sym} 770 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {as MPSX} 790 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPSA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 30 0 0 {name=l18 sig_type=std_logic lab=setb}
C {lab_pin.sym} 980 0 0 0 {name=l19 sig_type=std_logic lab=s}
C {lab_pin.sym} 1020 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {set NAND: 1.2u drives MPSET fast enough to match the reset path} 1040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 0 0 0 {name=MPSB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1270 30 0 0 {name=l22 sig_type=std_logic lab=setb}
C {lab_pin.sym} 1230 0 0 0 {name=l23 sig_type=std_logic lab=sxb}
C {lab_pin.sym} 1270 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {as MPSA} 1290 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNSA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=setb}
C {lab_pin.sym} 20 230 0 0 {name=l26 sig_type=std_logic lab=ns}
C {lab_pin.sym} -20 200 0 0 {name=l27 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {as MPSA} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 200 0 0 {name=MNSB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 170 0 0 {name=l29 sig_type=std_logic lab=ns}
C {lab_pin.sym} 270 230 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 200 0 0 {name=l31 sig_type=std_logic lab=sxb}
C {lab_pin.sym} 270 200 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {as MPSA} 290 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MPRA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 230 0 0 {name=l34 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 480 200 0 0 {name=l35 sig_type=std_logic lab=r}
C {lab_pin.sym} 520 200 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {reset NAND, same as the set NAND} 540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 200 0 0 {name=MPRB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 170 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 770 230 0 0 {name=l38 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 730 200 0 0 {name=l39 sig_type=std_logic lab=rxb}
C {lab_pin.sym} 770 200 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {as MPRA} 790 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MNRA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l41 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1020 230 0 0 {name=l42 sig_type=std_logic lab=nr}
C {lab_pin.sym} 980 200 0 0 {name=l43 sig_type=std_logic lab=r}
C {lab_pin.sym} 1020 200 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {as MPRA} 1040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 200 0 0 {name=MNRB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 170 0 0 {name=l45 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1270 230 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1230 200 0 0 {name=l47 sig_type=std_logic lab=rxb}
C {lab_pin.sym} 1270 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {as MPRA} 1290 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPRI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l50 sig_type=std_logic lab=rst}
C {lab_pin.sym} -20 400 0 0 {name=l51 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {reset pulse to active high} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 400 0 0 {name=MNRI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 370 0 0 {name=l53 sig_type=std_logic lab=rst}
C {lab_pin.sym} 270 430 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 400 0 0 {name=l55 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 270 400 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {as MPRI} 290 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=MPSD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 430 0 0 {name=l58 sig_type=std_logic lab=setd}
C {lab_pin.sym} 480 400 0 0 {name=l59 sig_type=std_logic lab=setb}
C {lab_pin.sym} 520 400 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {dummy: loads setb like RI loads rstb} 540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 400 0 0 {name=MNSD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 370 0 0 {name=l61 sig_type=std_logic lab=setd}
C {lab_pin.sym} 770 430 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 730 400 0 0 {name=l63 sig_type=std_logic lab=setb}
C {lab_pin.sym} 770 400 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {as MPSD} 790 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MPSET l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 430 0 0 {name=l66 sig_type=std_logic lab=q}
C {lab_pin.sym} 980 400 0 0 {name=l67 sig_type=std_logic lab=setb}
C {lab_pin.sym} 1020 400 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {set drive} 1040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 400 0 0 {name=MNRST l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 370 0 0 {name=l69 sig_type=std_logic lab=q}
C {lab_pin.sym} 1270 430 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1230 400 0 0 {name=l71 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1270 400 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {reset drive: 0.7u slows reset by the RI inverter delay} 1290 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 630 0 0 {name=l74 sig_type=std_logic lab=qn}
C {lab_pin.sym} -20 600 0 0 {name=l75 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 600 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {state inverter} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 600 0 0 {name=MNQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 570 0 0 {name=l77 sig_type=std_logic lab=qn}
C {lab_pin.sym} 270 630 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 600 0 0 {name=l79 sig_type=std_logic lab=q}
C {lab_pin.sym} 270 600 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {as MPQ} 290 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MPK l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 630 0 0 {name=l82 sig_type=std_logic lab=q}
C {lab_pin.sym} 480 600 0 0 {name=l83 sig_type=std_logic lab=qn}
C {lab_pin.sym} 520 600 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {keeper: minimum width, long L, loses to either drive} 540 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 600 0 0 {name=MNK l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 570 0 0 {name=l85 sig_type=std_logic lab=q}
C {lab_pin.sym} 770 630 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 730 600 0 0 {name=l87 sig_type=std_logic lab=qn}
C {lab_pin.sym} 770 600 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {as MPK} 790 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MPO l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 630 0 0 {name=l90 sig_type=std_logic lab=out}
C {lab_pin.sym} 980 600 0 0 {name=l91 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1020 600 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {output into the trim input} 1040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 600 0 0 {name=MNO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 570 0 0 {name=l93 sig_type=std_logic lab=out}
C {lab_pin.sym} 1270 630 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1230 600 0 0 {name=l95 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1270 600 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {as MPO} 1290 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=CWQ model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l97 sig_type=std_logic lab=q}
C {lab_pin.sym} 0 830 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {state node wire} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 250 800 0 0 {name=CWD model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 250 770 0 0 {name=l99 sig_type=std_logic lab=setd}
C {lab_pin.sym} 250 830 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {dummy output wire} 290 740 0 0 0.2 0.2 {}
