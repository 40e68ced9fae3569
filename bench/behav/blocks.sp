* flaquad behavioural blocks
*
* Bench aids for closing the loop before the transistor blocks exist, and for checking the loop
* script. They share the ports of the real blocks under a bh_ prefix and never enter the IP's deck.

* stage: RC whose conductance follows vn, then a sharp comparator
.subckt bh_dl_stage VDD VSS in en out vn vp b0 b1 b2 tau0=200p
.param cnode=10f
Cx x VSS {cnode}
Bx VSS x I = {cnode*0.693/tau0} * (v(band) * v(speed)) * (v(in,VSS)*(v(en,VSS)>0.6) - v(x,VSS))
Bspeed speed 0 V = pwr(max(v(vn,VSS)-0.30, 0.02)/0.34, 1.3)
Bband band 0 V = 1/(1 + 0.42*(v(b0,VSS)/1.2 + 2*v(b1,VSS)/1.2 + 4*v(b2,VSS)/1.2))
Bo out VSS V = 0.5*v(VDD,VSS)*(1 + tanh(40*(v(x,VSS) - 0.5*v(VDD,VSS))))
Co out VSS 2f
.ends

* reset pfd from XSPICE flops
.subckt bh_pfd VDD VSS ref fb en up upb dn dnb
aref [ref fb en] [dref dfb den] bridge_in
.model bridge_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
aone one one_m
.model one_m d_pullup(load=1f)
aff1 one dref null rst dup dupb dff_m
aff2 one dfb null rst ddn ddnb dff_m
.model dff_m d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p)
aboth [dup ddn] both both_m
.model both_m d_and(rise_delay=80p fall_delay=20p)
arst [both ~den] rst rst_m
.model rst_m d_or(rise_delay=1p fall_delay=1p)
aout [dup dupb ddn ddnb] [up upb dn dnb] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends

* charge pump with its filter capacitor
.subckt bh_cp VDD VSS up upb dn dnb ib preset vpre vctrl icp=20u cf=1p
Cf vctrl VSS {cf}
Bq VSS vctrl I = (v(preset,VSS) < 0.6) * {icp} * ((v(up,VSS) > 0.6) - (v(dn,VSS) > 0.6)) + (v(preset,VSS) > 0.6) * v(vpre,vctrl) * 1m
.ends
