v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=rst_n}
C {opin.sym} -400 -320 0 0 {name=p5 lab=clk8}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 0 0 0 {name=Xclkn VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=ref}
C {lab_pin.sym} 40 0 0 0 {name=l2 sig_type=std_logic lab=refn}
T {flops take ref falling} -80 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 0 0 0 {name=Cw_refn model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l3 sig_type=std_logic lab=refn}
C {lab_pin.sym} 100 30 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 0 0 0 {name=Xstage0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 210 -20 0 0 {name=l5 sig_type=std_logic lab=refn}
C {lab_pin.sym} 210 0 0 0 {name=l6 sig_type=std_logic lab=stage3_n}
C {lab_pin.sym} 210 20 0 0 {name=l7 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 390 -20 0 0 {name=l8 sig_type=std_logic lab=stage0}
C {lab_pin.sym} 390 0 0 0 {name=l9 sig_type=std_logic lab=stage0_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 0 0 0 {name=Xstage1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 510 -20 0 0 {name=l10 sig_type=std_logic lab=refn}
C {lab_pin.sym} 510 0 0 0 {name=l11 sig_type=std_logic lab=stage0}
C {lab_pin.sym} 510 20 0 0 {name=l12 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 690 -20 0 0 {name=l13 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 690 0 0 0 {name=l14 sig_type=std_logic lab=stage1_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 900 0 0 0 {name=Xstage2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 810 -20 0 0 {name=l15 sig_type=std_logic lab=refn}
C {lab_pin.sym} 810 0 0 0 {name=l16 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 810 20 0 0 {name=l17 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 990 -20 0 0 {name=l18 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 990 0 0 0 {name=l19 sig_type=std_logic lab=stage2_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 0 0 0 {name=Xstage3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1110 -20 0 0 {name=l20 sig_type=std_logic lab=refn}
C {lab_pin.sym} 1110 0 0 0 {name=l21 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 1110 20 0 0 {name=l22 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 1290 -20 0 0 {name=l23 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1290 0 0 0 {name=l24 sig_type=std_logic lab=stage3_n}
T {four-stage Johnson ring: ref/8 at 50 % duty with no decoding} 300 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1500 0 0 0 {name=Xout VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1460 0 0 0 {name=l25 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1540 0 0 0 {name=l26 sig_type=std_logic lab=clk8}
T {drives the logic clock tree} 1420 40 0 0 0.2 0.2 {}
