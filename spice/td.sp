* Transition detector
.subckt td VDD VSS ref en q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63

* gate the reference
* en = 0 parks the line input and the flop clock low, so the line and the tree stop toggling.
Xgate refn ref en VDD VSS sg13g2_nand2_2
Xdrive head refn VDD VSS sg13g2_inv_1
Xwhead head VSS cparasitic C=2f

* lead-in cell
* A spare cell ahead of tap 0 gives cell 1 the same input edge as every other cell. Driven
* straight from the gate, cell 1 came out 12 ps faster than the rest.
Xcell0 VDD VSS head tap0 td_cell

* clock tree, one root and four branches of 16 flops
Xroot ckr refn VDD VSS sg13g2_inv_4
Xwroot ckr VSS cparasitic C=20f $ 100 um spine
Xbranch0 ck0 ckr VDD VSS sg13g2_buf_4 $ 16 flops, about 40 fF of gate
Xbranch1 ck1 ckr VDD VSS sg13g2_buf_4 $ 16 flops, about 40 fF of gate
Xbranch2 ck2 ckr VDD VSS sg13g2_buf_4 $ 16 flops, about 40 fF of gate
Xbranch3 ck3 ckr VDD VSS sg13g2_buf_4 $ 16 flops, about 40 fF of gate
Xwck0 ck0 VSS cparasitic C=32f $ 160 um along 16 flops
Xwck1 ck1 VSS cparasitic C=32f $ 160 um along 16 flops
Xwck2 ck2 VSS cparasitic C=32f $ 160 um along 16 flops
Xwck3 ck3 VSS cparasitic C=32f $ 160 um along 16 flops

* line of 64 cells
Xcell1 VDD VSS tap0 tap1 td_cell
Xcell2 VDD VSS tap1 tap2 td_cell
Xcell3 VDD VSS tap2 tap3 td_cell
Xcell4 VDD VSS tap3 tap4 td_cell
Xcell5 VDD VSS tap4 tap5 td_cell
Xcell6 VDD VSS tap5 tap6 td_cell
Xcell7 VDD VSS tap6 tap7 td_cell
Xcell8 VDD VSS tap7 tap8 td_cell
Xcell9 VDD VSS tap8 tap9 td_cell
Xcell10 VDD VSS tap9 tap10 td_cell
Xcell11 VDD VSS tap10 tap11 td_cell
Xcell12 VDD VSS tap11 tap12 td_cell
Xcell13 VDD VSS tap12 tap13 td_cell
Xcell14 VDD VSS tap13 tap14 td_cell
Xcell15 VDD VSS tap14 tap15 td_cell
Xcell16 VDD VSS tap15 tap16 td_cell
Xcell17 VDD VSS tap16 tap17 td_cell
Xcell18 VDD VSS tap17 tap18 td_cell
Xcell19 VDD VSS tap18 tap19 td_cell
Xcell20 VDD VSS tap19 tap20 td_cell
Xcell21 VDD VSS tap20 tap21 td_cell
Xcell22 VDD VSS tap21 tap22 td_cell
Xcell23 VDD VSS tap22 tap23 td_cell
Xcell24 VDD VSS tap23 tap24 td_cell
Xcell25 VDD VSS tap24 tap25 td_cell
Xcell26 VDD VSS tap25 tap26 td_cell
Xcell27 VDD VSS tap26 tap27 td_cell
Xcell28 VDD VSS tap27 tap28 td_cell
Xcell29 VDD VSS tap28 tap29 td_cell
Xcell30 VDD VSS tap29 tap30 td_cell
Xcell31 VDD VSS tap30 tap31 td_cell
Xcell32 VDD VSS tap31 tap32 td_cell
Xcell33 VDD VSS tap32 tap33 td_cell
Xcell34 VDD VSS tap33 tap34 td_cell
Xcell35 VDD VSS tap34 tap35 td_cell
Xcell36 VDD VSS tap35 tap36 td_cell
Xcell37 VDD VSS tap36 tap37 td_cell
Xcell38 VDD VSS tap37 tap38 td_cell
Xcell39 VDD VSS tap38 tap39 td_cell
Xcell40 VDD VSS tap39 tap40 td_cell
Xcell41 VDD VSS tap40 tap41 td_cell
Xcell42 VDD VSS tap41 tap42 td_cell
Xcell43 VDD VSS tap42 tap43 td_cell
Xcell44 VDD VSS tap43 tap44 td_cell
Xcell45 VDD VSS tap44 tap45 td_cell
Xcell46 VDD VSS tap45 tap46 td_cell
Xcell47 VDD VSS tap46 tap47 td_cell
Xcell48 VDD VSS tap47 tap48 td_cell
Xcell49 VDD VSS tap48 tap49 td_cell
Xcell50 VDD VSS tap49 tap50 td_cell
Xcell51 VDD VSS tap50 tap51 td_cell
Xcell52 VDD VSS tap51 tap52 td_cell
Xcell53 VDD VSS tap52 tap53 td_cell
Xcell54 VDD VSS tap53 tap54 td_cell
Xcell55 VDD VSS tap54 tap55 td_cell
Xcell56 VDD VSS tap55 tap56 td_cell
Xcell57 VDD VSS tap56 tap57 td_cell
Xcell58 VDD VSS tap57 tap58 td_cell
Xcell59 VDD VSS tap58 tap59 td_cell
Xcell60 VDD VSS tap59 tap60 td_cell
Xcell61 VDD VSS tap60 tap61 td_cell
Xcell62 VDD VSS tap61 tap62 td_cell
Xcell63 VDD VSS tap62 tap63 td_cell
Xcell64 VDD VSS tap63 tap64 td_cell

* tap wires
Xwtap0 tap0 VSS cparasitic C=2f
Xwtap1 tap1 VSS cparasitic C=2f
Xwtap2 tap2 VSS cparasitic C=2f
Xwtap3 tap3 VSS cparasitic C=2f
Xwtap4 tap4 VSS cparasitic C=2f
Xwtap5 tap5 VSS cparasitic C=2f
Xwtap6 tap6 VSS cparasitic C=2f
Xwtap7 tap7 VSS cparasitic C=2f
Xwtap8 tap8 VSS cparasitic C=2f
Xwtap9 tap9 VSS cparasitic C=2f
Xwtap10 tap10 VSS cparasitic C=2f
Xwtap11 tap11 VSS cparasitic C=2f
Xwtap12 tap12 VSS cparasitic C=2f
Xwtap13 tap13 VSS cparasitic C=2f
Xwtap14 tap14 VSS cparasitic C=2f
Xwtap15 tap15 VSS cparasitic C=2f
Xwtap16 tap16 VSS cparasitic C=2f
Xwtap17 tap17 VSS cparasitic C=2f
Xwtap18 tap18 VSS cparasitic C=2f
Xwtap19 tap19 VSS cparasitic C=2f
Xwtap20 tap20 VSS cparasitic C=2f
Xwtap21 tap21 VSS cparasitic C=2f
Xwtap22 tap22 VSS cparasitic C=2f
Xwtap23 tap23 VSS cparasitic C=2f
Xwtap24 tap24 VSS cparasitic C=2f
Xwtap25 tap25 VSS cparasitic C=2f
Xwtap26 tap26 VSS cparasitic C=2f
Xwtap27 tap27 VSS cparasitic C=2f
Xwtap28 tap28 VSS cparasitic C=2f
Xwtap29 tap29 VSS cparasitic C=2f
Xwtap30 tap30 VSS cparasitic C=2f
Xwtap31 tap31 VSS cparasitic C=2f
Xwtap32 tap32 VSS cparasitic C=2f
Xwtap33 tap33 VSS cparasitic C=2f
Xwtap34 tap34 VSS cparasitic C=2f
Xwtap35 tap35 VSS cparasitic C=2f
Xwtap36 tap36 VSS cparasitic C=2f
Xwtap37 tap37 VSS cparasitic C=2f
Xwtap38 tap38 VSS cparasitic C=2f
Xwtap39 tap39 VSS cparasitic C=2f
Xwtap40 tap40 VSS cparasitic C=2f
Xwtap41 tap41 VSS cparasitic C=2f
Xwtap42 tap42 VSS cparasitic C=2f
Xwtap43 tap43 VSS cparasitic C=2f
Xwtap44 tap44 VSS cparasitic C=2f
Xwtap45 tap45 VSS cparasitic C=2f
Xwtap46 tap46 VSS cparasitic C=2f
Xwtap47 tap47 VSS cparasitic C=2f
Xwtap48 tap48 VSS cparasitic C=2f
Xwtap49 tap49 VSS cparasitic C=2f
Xwtap50 tap50 VSS cparasitic C=2f
Xwtap51 tap51 VSS cparasitic C=2f
Xwtap52 tap52 VSS cparasitic C=2f
Xwtap53 tap53 VSS cparasitic C=2f
Xwtap54 tap54 VSS cparasitic C=2f
Xwtap55 tap55 VSS cparasitic C=2f
Xwtap56 tap56 VSS cparasitic C=2f
Xwtap57 tap57 VSS cparasitic C=2f
Xwtap58 tap58 VSS cparasitic C=2f
Xwtap59 tap59 VSS cparasitic C=2f
Xwtap60 tap60 VSS cparasitic C=2f
Xwtap61 tap61 VSS cparasitic C=2f
Xwtap62 tap62 VSS cparasitic C=2f
Xwtap63 tap63 VSS cparasitic C=2f
Xwtap64 tap64 VSS cparasitic C=2f

* sample every tap on ref rising
Xflop0 VDD VSS ck0 tap0 q0 tspc
Xflop1 VDD VSS ck0 tap1 q1 tspc
Xflop2 VDD VSS ck0 tap2 q2 tspc
Xflop3 VDD VSS ck0 tap3 q3 tspc
Xflop4 VDD VSS ck0 tap4 q4 tspc
Xflop5 VDD VSS ck0 tap5 q5 tspc
Xflop6 VDD VSS ck0 tap6 q6 tspc
Xflop7 VDD VSS ck0 tap7 q7 tspc
Xflop8 VDD VSS ck0 tap8 q8 tspc
Xflop9 VDD VSS ck0 tap9 q9 tspc
Xflop10 VDD VSS ck0 tap10 q10 tspc
Xflop11 VDD VSS ck0 tap11 q11 tspc
Xflop12 VDD VSS ck0 tap12 q12 tspc
Xflop13 VDD VSS ck0 tap13 q13 tspc
Xflop14 VDD VSS ck0 tap14 q14 tspc
Xflop15 VDD VSS ck0 tap15 q15 tspc
Xflop16 VDD VSS ck1 tap16 q16 tspc
Xflop17 VDD VSS ck1 tap17 q17 tspc
Xflop18 VDD VSS ck1 tap18 q18 tspc
Xflop19 VDD VSS ck1 tap19 q19 tspc
Xflop20 VDD VSS ck1 tap20 q20 tspc
Xflop21 VDD VSS ck1 tap21 q21 tspc
Xflop22 VDD VSS ck1 tap22 q22 tspc
Xflop23 VDD VSS ck1 tap23 q23 tspc
Xflop24 VDD VSS ck1 tap24 q24 tspc
Xflop25 VDD VSS ck1 tap25 q25 tspc
Xflop26 VDD VSS ck1 tap26 q26 tspc
Xflop27 VDD VSS ck1 tap27 q27 tspc
Xflop28 VDD VSS ck1 tap28 q28 tspc
Xflop29 VDD VSS ck1 tap29 q29 tspc
Xflop30 VDD VSS ck1 tap30 q30 tspc
Xflop31 VDD VSS ck1 tap31 q31 tspc
Xflop32 VDD VSS ck2 tap32 q32 tspc
Xflop33 VDD VSS ck2 tap33 q33 tspc
Xflop34 VDD VSS ck2 tap34 q34 tspc
Xflop35 VDD VSS ck2 tap35 q35 tspc
Xflop36 VDD VSS ck2 tap36 q36 tspc
Xflop37 VDD VSS ck2 tap37 q37 tspc
Xflop38 VDD VSS ck2 tap38 q38 tspc
Xflop39 VDD VSS ck2 tap39 q39 tspc
Xflop40 VDD VSS ck2 tap40 q40 tspc
Xflop41 VDD VSS ck2 tap41 q41 tspc
Xflop42 VDD VSS ck2 tap42 q42 tspc
Xflop43 VDD VSS ck2 tap43 q43 tspc
Xflop44 VDD VSS ck2 tap44 q44 tspc
Xflop45 VDD VSS ck2 tap45 q45 tspc
Xflop46 VDD VSS ck2 tap46 q46 tspc
Xflop47 VDD VSS ck2 tap47 q47 tspc
Xflop48 VDD VSS ck3 tap48 q48 tspc
Xflop49 VDD VSS ck3 tap49 q49 tspc
Xflop50 VDD VSS ck3 tap50 q50 tspc
Xflop51 VDD VSS ck3 tap51 q51 tspc
Xflop52 VDD VSS ck3 tap52 q52 tspc
Xflop53 VDD VSS ck3 tap53 q53 tspc
Xflop54 VDD VSS ck3 tap54 q54 tspc
Xflop55 VDD VSS ck3 tap55 q55 tspc
Xflop56 VDD VSS ck3 tap56 q56 tspc
Xflop57 VDD VSS ck3 tap57 q57 tspc
Xflop58 VDD VSS ck3 tap58 q58 tspc
Xflop59 VDD VSS ck3 tap59 q59 tspc
Xflop60 VDD VSS ck3 tap60 q60 tspc
Xflop61 VDD VSS ck3 tap61 q61 tspc
Xflop62 VDD VSS ck3 tap62 q62 tspc
Xflop63 VDD VSS ck3 tap63 q63 tspc

* tail load
* A spare cell and a spare flop load tap 64 as every other tap is loaded, so cell 64 keeps the
* common delay. With the flop alone it came out 6 ps faster than the rest.
Xcell65 VDD VSS tap64 tail td_cell
Xwtail tail VSS cparasitic C=2f
Xspare VDD VSS ck3 tap64 spare tspc
Xwspare spare VSS cparasitic C=2f
.ends td
