* qed: quadrature error detector

* spacing average, tau = 200 kOhm x 2 pF = 400 ns
* The comparator samples two averages whose ripple is T/4 apart: at 600 MHz an offset budget
* of 1.1 mV needs tau of 350 ns or more, so the logic waits 5 tau (2 us) after each trim step.
.subckt qed_avg VSS in out
XR in out VSS rppd w=0.5e-6 l=389e-6 b=0 m=1 $ 200 kOhm: tau with the 2 pF below
XC out VSS cap_cmim w=36.5e-6 l=36.5e-6 m=1 $ 2 pF: holds kickback and mux charge below 0.1 mV
.ends qed_avg

.subckt qed VDD VSS p0 p90 p180 p270 run sel0 sel1 chop cal ot0 ot1 ot2 ot3 ot4 ot5 clk qsign
Xgates VDD VSS p0 p90 p180 p270 run g0 g1 g2 g3 qed_gates
Xdecide VDD VSS g0 g1 g2 g3 sel0 sel1 chop cal ot0 ot1 ot2 ot3 ot4 ot5 clk qsign qed_decide
.ends qed

* toggles and spacing gates
.subckt qed_gates VDD VSS p0 p90 p180 p270 run g0 g1 g2 g3

* toggles on each rising phase edge, reset while run is low
Xt0 VDD VSS p0 run t0 t0b qed_toggle
Xt90 VDD VSS p90 run t90 t90b qed_toggle
Xt180 VDD VSS p180 run t180 t180b qed_toggle
Xt270 VDD VSS p270 run t270 t270b qed_toggle

* spacing gates, each low for exactly one rising-edge spacing
* The phases start 90, 180, 270, 0 after run, so t0 trails t90 by 3T/4: the 0-90 gate takes the
* toggles as they are (XOR) and the other three take one toggle inverted (XNOR). Every gate is the
* same cell fed from matched q and qb, so no pair sees an extra inverter delay.
Xg0 VDD VSS t0 t0b t90 t90b g0 qed_xor
Xg1 VDD VSS t90b t90 t180 t180b g1 qed_xor
Xg2 VDD VSS t180b t180 t270 t270b g2 qed_xor
Xg3 VDD VSS t270b t270 t0 t0b g3 qed_xor
.ends qed_gates

* averages, phase select, chopper and comparator
.subckt qed_decide VDD VSS g0 g1 g2 g3 sel0 sel1 chop cal ot0 ot1 ot2 ot3 ot4 ot5 clk qsign

* averages, VDD x (1 - spacing / T), near 0.75 VDD so the NMOS comparator pair has headroom
Xa0 VSS g0 avg0 qed_avg
Xa1 VSS g1 avg1 qed_avg
Xa2 VSS g2 avg2 qed_avg
Xa3 VSS g3 avg3 qed_avg

* phase select: sel1 sel0 = i compares the spacing before phase i (avg i-1) with the one after it (avg i)
Xb0 VDD VSS sel0 avg3 avg0 before_lo qed_mux2
Xb1 VDD VSS sel0 avg1 avg2 before_hi qed_mux2
Xb2 VDD VSS sel1 before_lo before_hi before qed_mux2
Xf0 VDD VSS sel0 avg0 avg1 after_lo qed_mux2
Xf1 VDD VSS sel0 avg2 avg3 after_hi qed_mux2
Xf2 VDD VSS sel1 after_lo after_hi after qed_mux2

* chopper: chop swaps the comparator inputs and the output is swapped back
Xc0 VDD VSS chop after before chp qed_mux2
Xc1 VDD VSS chop before after chn qed_mux2

* offset calibration: cal puts the before average on both inputs
* Both sides pass one more mux, so the path that is calibrated is the path that decides.
Xk0 VDD VSS cal chp before inp qed_mux2
Xk1 VDD VSS cal chn before inn qed_mux2

Xcmp VDD VSS clk inp inn q qb ot0 ot1 ot2 ot3 ot4 ot5 sacmp
XMchp chopb chop VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ min size, static
XMchn chopb chop VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xs VDD VSS q qb chop chopb qsign qed_xor
XCw0 chopb VSS cparasitic C=2f $ wire load

.ends qed_decide
