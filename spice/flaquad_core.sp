* flaquad analog top

* Kit standard cells (sg13g2_stdcell) and the leaf netlists are included by the deck.
.subckt flaquad_core VDD VSS ref rst_n bias_en b0 b1 b2 run preset td_en
+ t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 load0 load1 load2 load3
+ sel0 sel1 chop cal ot0 ot1 ot2 ot3 ot4 ot5
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47
+ q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63
+ clk8 ref_ok hi lo early late harm qsign
+ out0 out90 out180 out270 vctrl tap3 tap8 refd

* bias
Xbias VDD VSS bias_en ibcp ibamp bias
Xcamp ibamp VSS cparasitic C=2f

* detector and divider clock; the pin itself only feeds the line, its pfd receiver, start and lockdet
Xrefin VDD VSS ref ref_i ref_in

* line, start and combiners
Xline VDD VSS ref run vctrl b0 b1 b2 en_pfd refd fb tap3 tap5 tap8 ph0 ph90 ph180 ph270 dline

* phase detector and pump
Xpfd VDD VSS refd fb en_pfd up upb dn dnb pfd
Xcp VDD VSS up upb dn dnb ibcp preset vpre vctrl cp

* rail comparators, decided on clk8 falling
Xclkb clk8b clk8 VDD VSS sg13g2_inv_1
Xrail VDD VSS vctrl clk8b hi lo vpre railc

* transition detector and lock detector
Xtd VDD VSS ref_i td_en
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47
+ q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 td
Xlock VDD VSS ref tap8 en_pfd tap3 tap5 early late harm lockdet

* logic clock and its loss detector
Xdiv VDD VSS ref_i rst_n clk8 div8
Xrefok VDD VSS clk8 ref_ok refok

* trims and output buffers
Xtrim0 VDD VSS ph0 tr0 t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 load0 trim
Xtrim90 VDD VSS ph90 tr90 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 load1 trim
Xtrim180 VDD VSS ph180 tr180 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 load2 trim
Xtrim270 VDD VSS ph270 tr270 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 load3 trim
Xbuf0 VDD VSS tr0 out0 obuf
Xbuf90 VDD VSS tr90 out90 obuf
Xbuf180 VDD VSS tr180 out180 obuf
Xbuf270 VDD VSS tr270 out270 obuf

* quadrature error detector at the buffer outputs
Xqed VDD VSS out0 out90 out180 out270 run sel0 sel1 chop cal ot0 ot1 ot2 ot3 ot4 ot5 clk8b qsign qed
.ends
