behavioural dll loop, band 0 at 600 MHz
.include blocks.sp
VDD VDD 0 1.2
Vref ref 0 pulse(0 1.2 1n 40p 40p {0.5/600e6-40p} {1/600e6})
Ven en 0 pwl(0 0 4.40n 0 4.44n 1.2)
Vpre preset 0 pwl(0 1.2 4n 1.2 4.04n 0)
Vvpre vpre 0 0.642
Vb b0 0 0
X1 VDD 0 ref VDD t1 vctrl 0 b0 b0 b0 bh_dl_stage
X2 VDD 0 t1 VDD t2 vctrl 0 b0 b0 b0 bh_dl_stage
X3 VDD 0 t2 VDD t3 vctrl 0 b0 b0 b0 bh_dl_stage
X4 VDD 0 t3 VDD t4 vctrl 0 b0 b0 b0 bh_dl_stage
X5 VDD 0 t4 VDD t5 vctrl 0 b0 b0 b0 bh_dl_stage
X6 VDD 0 t5 VDD t6 vctrl 0 b0 b0 b0 bh_dl_stage
X7 VDD 0 t6 VDD t7 vctrl 0 b0 b0 b0 bh_dl_stage
X8 VDD 0 t7 VDD t8 vctrl 0 b0 b0 b0 bh_dl_stage
Xp VDD 0 ref t8 en up upb dn dnb bh_pfd
Xc VDD 0 up upb dn dnb 0 preset vpre vctrl bh_cp
.control
set wr_singlescale
set wr_vecnames
tran 5p 400n
wrdata loop_behav.txt v(ref) v(t8) v(vctrl)
.endc
.end
