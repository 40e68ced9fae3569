v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ref}
C {opin.sym} -400 -340 0 0 {name=p4 lab=ref_i}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=refb}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {counted in the pin's load, which equals tap 8's} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l5 sig_type=std_logic lab=refb}
C {lab_pin.sym} 270 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 0 0 0 {name=l7 sig_type=std_logic lab=ref}
C {lab_pin.sym} 270 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {as MP1} 290 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 30 0 0 {name=l10 sig_type=std_logic lab=ref_i}
C {lab_pin.sym} 480 0 0 0 {name=l11 sig_type=std_logic lab=refb}
C {lab_pin.sym} 520 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {drives the detector's clock tree and div8} 540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l13 sig_type=std_logic lab=ref_i}
C {lab_pin.sym} 770 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 730 0 0 0 {name=l15 sig_type=std_logic lab=refb}
C {lab_pin.sym} 770 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {as MP2} 790 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=CW model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l17 sig_type=std_logic lab=ref_i}
C {lab_pin.sym} 1000 30 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {route to td and div8, 50 um} 1040 -60 0 0 0.2 0.2 {}
