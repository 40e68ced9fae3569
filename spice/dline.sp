* dline: starved delay line with combiners

.subckt dline VDD VSS ref run vctrl b0 b1 b2 en_pfd refd fb tap3 tap5 tap8 ph0 ph90 ph180 ph270

* start, line bias and the band decoder
xstart VDD VSS ref run run_line en_pfd start
xctrl VDD VSS vctrl vn vp dl_ctrl
xband VDD VSS b0 b1 b2 t1 t2 t3 t4 t5 t6 t7 dl_band

* eight stages from the ref pin to tap 8, with no gate between the pin and stage 1
xs1 VDD VSS ref run_line tap1 vn vp t1 t2 t3 t4 t5 t6 t7 dl_stage
xs2 VDD VSS tap1 VDD tap2 vn vp t1 t2 t3 t4 t5 t6 t7 dl_stage
xs3 VDD VSS tap2 VDD tap3 vn vp t1 t2 t3 t4 t5 t6 t7 dl_stage
xs4 VDD VSS tap3 VDD tap4 vn vp t1 t2 t3 t4 t5 t6 t7 dl_stage
xs5 VDD VSS tap4 VDD tap5 vn vp t1 t2 t3 t4 t5 t6 t7 dl_stage
xs6 VDD VSS tap5 VDD tap6 vn vp t1 t2 t3 t4 t5 t6 t7 dl_stage
xs7 VDD VSS tap6 VDD tap7 vn vp t1 t2 t3 t4 t5 t6 t7 dl_stage
xs8 VDD VSS tap7 VDD tap8 vn vp t1 t2 t3 t4 t5 t6 t7 dl_stage
* Dummy stage 9 gives tap 8 the load of a next stage, as every other tap has.
xs9 VDD VSS tap8 VDD tap9 vn vp t1 t2 t3 t4 t5 t6 t7 dl_stage
xw9 tap9 VSS cparasitic C=2f

* combiners: set on tap k, reset on tap k+4
xc0 VDD VSS tap8 tap1 tap4 tap5 ph0 edge_comb
xc90 VDD VSS tap2 tap3 tap6 tap7 ph90 edge_comb
xc180 VDD VSS tap4 tap5 tap8 tap1 ph180 edge_comb
xc270 VDD VSS tap6 tap7 tap2 tap3 ph270 edge_comb

* pfd receivers: the ref pin and tap 8, each with the same load
xrefd VDD VSS ref refd ref_pfd
xfb VDD VSS tap8 fb ref_pfd

* receiver dummies on taps 1-7
xd1 VDD VSS tap1 d1 ref_pfd
xd2 VDD VSS tap2 d2 ref_pfd
xd3 VDD VSS tap3 d3 ref_pfd
xd4 VDD VSS tap4 d4 ref_pfd
xd5 VDD VSS tap5 d5 ref_pfd
xd6 VDD VSS tap6 d6 ref_pfd
xd7 VDD VSS tap7 d7 ref_pfd

* lockdet input dummies on the taps it does not see, like its 0.6u/0.3u inputs on taps 3, 5 and 8
xlp1 l1 tap1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xln1 l1 tap1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xlp2 l2 tap2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xln2 l2 tap2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xlp4 l4 tap4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xln4 l4 tap4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xlp6 l6 tap6 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xln6 l6 tap6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xlp7 l7 tap7 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xln7 l7 tap7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xwl1 l1 VSS cparasitic C=2f
xwl2 l2 VSS cparasitic C=2f
xwl4 l4 VSS cparasitic C=2f
xwl6 l6 VSS cparasitic C=2f
xwl7 l7 VSS cparasitic C=2f

* The pin also carries start, lockdet's two inputs and ref_in (1.0/0.5, 2 x 0.6/0.3 and 1.2/0.6 um),
* where tap 8 carries two combiner inputs (2 x 1.2/1.2 um) and lockdet's receiver copy. This
* dummy makes up the difference, so both pfd receivers see the same edge.
xrp ra ref VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
xrn ra ref VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
xwra ra VSS cparasitic C=2f

* tap wires from the placement: each tap reaches a combiner up to half the line away
xwr ref VSS cparasitic C=15f
xw1 tap1 VSS cparasitic C=15f
xw2 tap2 VSS cparasitic C=15f
xw3 tap3 VSS cparasitic C=15f
xw4 tap4 VSS cparasitic C=15f
xw5 tap5 VSS cparasitic C=15f
xw6 tap6 VSS cparasitic C=15f
xw7 tap7 VSS cparasitic C=15f
xw8 tap8 VSS cparasitic C=15f
xwrl run_line VSS cparasitic C=2f

* band lines along the nine stages
xwt1 t1 VSS cparasitic C=10f
xwt2 t2 VSS cparasitic C=10f
xwt3 t3 VSS cparasitic C=10f
xwt4 t4 VSS cparasitic C=10f
xwt5 t5 VSS cparasitic C=10f
xwt6 t6 VSS cparasitic C=10f
xwt7 t7 VSS cparasitic C=10f

.ends dline
