line stages: each stage's delay from the ref pin, and tap 8's pulse at 40 and 60 % duty

.include $ROOT/spice/dline.sp
* the first edge run: band 0, window bottom, a 4 ns low half
.param band=0 vfrac=0.45 per=40n low=4n

* supplies and controls
vdd VDD 0 {vdd}
vss VSS 0 0
vrun run 0 {vdd}
vctrl vctrl 0 {vfrac*vdd}
vb0 b0 0 {vdd*(band-2*floor(band/2))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2 0 {vdd*floor(band/4)}
vhalf half 0 {vdd/2}

* reference high first, so start takes run on the first fall and the next rise enters the line;
* 50 ohm, a kit inverter and the pin's stated driver, a copy of the restoring inverter
vsrc src 0 pulse({vdd} 0 0.2n 40p 40p {low} {per})
rsrc src srcr 50
xbp1 refb srcr VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xbn1 refb srcr VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xbp2 ref refb VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 m=1
xbn2 ref refb VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1

xdut VDD VSS ref run vctrl b0 b1 b2 en_pfd refd fb tap3 tap5 tap8 ph0 ph90 ph180 ph270 dline

* loads of the analog top: lockdet and ref_in on the pin, lockdet on taps 3, 5, 8,
* the pfd on refd and fb, the trims on the phases
xlrp lr ref VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xlrn lr ref VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xlcp lc ref VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xlcn lc ref VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xrip ri ref VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xrin ri ref VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xl3p l3 tap3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xl3n l3 tap3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xl5p l5 tap5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xl5n l5 tap5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xl8p l8 tap8 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xl8n l8 tap8 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xprp pr refd VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xprn pr refd VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
xpfp pf fb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xpfn pf fb VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
xt0p t0 ph0 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xt0n t0 ph0 VSS VSS sg13_lv_nmos w=1.35u l=0.13u ng=1 m=1
xt1p t1 ph90 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xt1n t1 ph90 VSS VSS sg13_lv_nmos w=1.35u l=0.13u ng=1 m=1
xt2p t2 ph180 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xt2n t2 ph180 VSS VSS sg13_lv_nmos w=1.35u l=0.13u ng=1 m=1
xt3p t3 ph270 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xt3n t3 ph270 VSS VSS sg13_lv_nmos w=1.35u l=0.13u ng=1 m=1

* Start each op from the rail level that every node but the bias, combiner stack and source nodes
* takes at every band and corner. Plain Newton then converges in 12 iterations, where without these
* it fails and gmin stepping takes about 280 (stages bench, tt, schematic).
.nodeset v(srcr)={vdd} v(refb)=0 v(ref)={vdd} v(xdut.xstart.ck1)=0 v(xdut.xstart.ck2)={vdd}
.nodeset v(xdut.xstart.f1m1)={vdd} v(xdut.xstart.f1m2)=0 v(xdut.xstart.f1m3)={vdd}
.nodeset v(xdut.xstart.f1s1)=0 v(xdut.xstart.q1)={vdd} v(xdut.xstart.f1s2)=0 v(xdut.xstart.q1b)=0
.nodeset v(xdut.run_line)={vdd} v(xdut.xstart.f2m1)=0 v(xdut.xstart.f2m2)={vdd}
.nodeset v(xdut.xstart.f2m3)=0 v(xdut.xstart.f2s1)={vdd} v(xdut.xstart.q2)=0
.nodeset v(xdut.xstart.f2s2)={vdd} v(xdut.xstart.d1)={vdd} v(xdut.xstart.d2)=0
.nodeset v(xdut.xstart.d3)={vdd} v(en_pfd)=0 v(xdut.xctrl.xr1.dt)=0 v(xdut.xs1.p1)={vdd}
.nodeset v(xdut.xs1.x)=0 v(xdut.xs1.na)=0 v(xdut.xs1.n1)=0 v(xdut.tap1)={vdd}
.nodeset v(xdut.xs2.p1)={vdd} v(xdut.xs2.x)=0 v(xdut.xs2.na)=0 v(xdut.xs2.n1)=0
.nodeset v(xdut.tap2)={vdd}
.nodeset v(xdut.xs3.p1)={vdd}
.nodeset v(xdut.xs3.x)=0 v(xdut.xs3.na)=0 v(xdut.xs3.n1)=0 v(tap3)={vdd}
.nodeset v(xdut.xs4.p1)={vdd} v(xdut.xs4.x)=0 v(xdut.xs4.na)=0 v(xdut.xs4.n1)=0
.nodeset v(xdut.tap4)={vdd}
.nodeset v(xdut.xs5.p1)={vdd}
.nodeset v(xdut.xs5.x)=0 v(xdut.xs5.na)=0 v(xdut.xs5.n1)=0 v(tap5)={vdd}
.nodeset v(xdut.xs6.p1)={vdd} v(xdut.xs6.x)=0 v(xdut.xs6.na)=0 v(xdut.xs6.n1)=0
.nodeset v(xdut.tap6)={vdd}
.nodeset v(xdut.xs7.p1)={vdd}
.nodeset v(xdut.xs7.x)=0 v(xdut.xs7.na)=0 v(xdut.xs7.n1)=0 v(xdut.tap7)={vdd}
.nodeset v(xdut.xs8.p1)={vdd} v(xdut.xs8.x)=0 v(xdut.xs8.na)=0 v(xdut.xs8.n1)=0
.nodeset v(tap8)={vdd}
.nodeset v(xdut.xs9.p1)={vdd} v(xdut.xs9.x)=0
.nodeset v(xdut.xs9.na)=0 v(xdut.xs9.n1)=0 v(xdut.tap9)={vdd}
.nodeset v(xdut.xs1.xcx1.1)=0 v(xdut.xs1.cx1)=0 v(xdut.xs1.xcx2.1)=0 v(xdut.xs1.cx2)=0
.nodeset v(xdut.xs1.xcx3.1)=0 v(xdut.xs1.cx3)=0 v(xdut.xs1.xcx4.1)=0 v(xdut.xs1.cx4)=0
.nodeset v(xdut.xs1.xcx5.1)=0 v(xdut.xs1.cx5)=0 v(xdut.xs1.xcx6.1)=0 v(xdut.xs1.cx6)=0
.nodeset v(xdut.xs1.xcx7.1)=0 v(xdut.xs1.cx7)=0 v(xdut.xs2.xcx1.1)=0 v(xdut.xs2.cx1)=0
.nodeset v(xdut.xs2.xcx2.1)=0 v(xdut.xs2.cx2)=0 v(xdut.xs2.xcx3.1)=0 v(xdut.xs2.cx3)=0
.nodeset v(xdut.xs2.xcx4.1)=0 v(xdut.xs2.cx4)=0 v(xdut.xs2.xcx5.1)=0 v(xdut.xs2.cx5)=0
.nodeset v(xdut.xs2.xcx6.1)=0 v(xdut.xs2.cx6)=0 v(xdut.xs2.xcx7.1)=0 v(xdut.xs2.cx7)=0
.nodeset v(xdut.xs3.xcx1.1)=0 v(xdut.xs3.cx1)=0 v(xdut.xs3.xcx2.1)=0 v(xdut.xs3.cx2)=0
.nodeset v(xdut.xs3.xcx3.1)=0 v(xdut.xs3.cx3)=0 v(xdut.xs3.xcx4.1)=0 v(xdut.xs3.cx4)=0
.nodeset v(xdut.xs3.xcx5.1)=0 v(xdut.xs3.cx5)=0 v(xdut.xs3.xcx6.1)=0 v(xdut.xs3.cx6)=0
.nodeset v(xdut.xs3.xcx7.1)=0 v(xdut.xs3.cx7)=0 v(xdut.xs4.xcx1.1)=0 v(xdut.xs4.cx1)=0
.nodeset v(xdut.xs4.xcx2.1)=0 v(xdut.xs4.cx2)=0 v(xdut.xs4.xcx3.1)=0 v(xdut.xs4.cx3)=0
.nodeset v(xdut.xs4.xcx4.1)=0 v(xdut.xs4.cx4)=0 v(xdut.xs4.xcx5.1)=0 v(xdut.xs4.cx5)=0
.nodeset v(xdut.xs4.xcx6.1)=0 v(xdut.xs4.cx6)=0 v(xdut.xs4.xcx7.1)=0 v(xdut.xs4.cx7)=0
.nodeset v(xdut.xs5.xcx1.1)=0 v(xdut.xs5.cx1)=0 v(xdut.xs5.xcx2.1)=0 v(xdut.xs5.cx2)=0
.nodeset v(xdut.xs5.xcx3.1)=0 v(xdut.xs5.cx3)=0 v(xdut.xs5.xcx4.1)=0 v(xdut.xs5.cx4)=0
.nodeset v(xdut.xs5.xcx5.1)=0 v(xdut.xs5.cx5)=0 v(xdut.xs5.xcx6.1)=0 v(xdut.xs5.cx6)=0
.nodeset v(xdut.xs5.xcx7.1)=0 v(xdut.xs5.cx7)=0 v(xdut.xs6.xcx1.1)=0 v(xdut.xs6.cx1)=0
.nodeset v(xdut.xs6.xcx2.1)=0 v(xdut.xs6.cx2)=0 v(xdut.xs6.xcx3.1)=0 v(xdut.xs6.cx3)=0
.nodeset v(xdut.xs6.xcx4.1)=0 v(xdut.xs6.cx4)=0 v(xdut.xs6.xcx5.1)=0 v(xdut.xs6.cx5)=0
.nodeset v(xdut.xs6.xcx6.1)=0 v(xdut.xs6.cx6)=0 v(xdut.xs6.xcx7.1)=0 v(xdut.xs6.cx7)=0
.nodeset v(xdut.xs7.xcx1.1)=0 v(xdut.xs7.cx1)=0 v(xdut.xs7.xcx2.1)=0 v(xdut.xs7.cx2)=0
.nodeset v(xdut.xs7.xcx3.1)=0 v(xdut.xs7.cx3)=0 v(xdut.xs7.xcx4.1)=0 v(xdut.xs7.cx4)=0
.nodeset v(xdut.xs7.xcx5.1)=0 v(xdut.xs7.cx5)=0 v(xdut.xs7.xcx6.1)=0 v(xdut.xs7.cx6)=0
.nodeset v(xdut.xs7.xcx7.1)=0 v(xdut.xs7.cx7)=0 v(xdut.xs8.xcx1.1)=0 v(xdut.xs8.cx1)=0
.nodeset v(xdut.xs8.xcx2.1)=0 v(xdut.xs8.cx2)=0 v(xdut.xs8.xcx3.1)=0 v(xdut.xs8.cx3)=0
.nodeset v(xdut.xs8.xcx4.1)=0 v(xdut.xs8.cx4)=0 v(xdut.xs8.xcx5.1)=0 v(xdut.xs8.cx5)=0
.nodeset v(xdut.xs8.xcx6.1)=0 v(xdut.xs8.cx6)=0 v(xdut.xs8.xcx7.1)=0 v(xdut.xs8.cx7)=0
.nodeset v(xdut.xs9.xcx1.1)=0 v(xdut.xs9.cx1)=0 v(xdut.xs9.xcx2.1)=0 v(xdut.xs9.cx2)=0
.nodeset v(xdut.xs9.xcx3.1)=0 v(xdut.xs9.cx3)=0 v(xdut.xs9.xcx4.1)=0 v(xdut.xs9.cx4)=0
.nodeset v(xdut.xs9.xcx5.1)=0 v(xdut.xs9.cx5)=0 v(xdut.xs9.xcx6.1)=0 v(xdut.xs9.cx6)=0
.nodeset v(xdut.xs9.xcx7.1)=0 v(xdut.xs9.cx7)=0
.nodeset v(xdut.xc0.sxb)=0 v(xdut.xc0.rxb)=0 v(xdut.xc0.setb)={vdd} v(xdut.xc0.rstb)={vdd}
.nodeset v(xdut.xc0.rst)=0 v(xdut.xc0.setd)=0 v(xdut.xc0.q)=0 v(xdut.xc0.qn)={vdd} v(ph0)=0
.nodeset v(xdut.xc90.sxb)=0 v(xdut.xc90.rxb)=0 v(xdut.xc90.setb)={vdd} v(xdut.xc90.rstb)={vdd}
.nodeset v(xdut.xc90.rst)=0 v(xdut.xc90.setd)=0 v(xdut.xc90.q)=0 v(xdut.xc90.qn)={vdd} v(ph90)=0
.nodeset v(xdut.xc180.sxb)=0 v(xdut.xc180.rxb)=0 v(xdut.xc180.setb)={vdd} v(xdut.xc180.rstb)={vdd}
.nodeset v(xdut.xc180.rst)=0 v(xdut.xc180.setd)=0 v(xdut.xc180.q)=0 v(xdut.xc180.qn)={vdd}
.nodeset v(ph180)=0 v(xdut.xc270.sxb)=0 v(xdut.xc270.rxb)=0 v(xdut.xc270.setb)={vdd}
.nodeset v(xdut.xc270.rstb)={vdd} v(xdut.xc270.rst)=0 v(xdut.xc270.setd)=0 v(xdut.xc270.q)=0
.nodeset v(xdut.xc270.qn)={vdd} v(ph270)=0 v(xdut.xrefd.inb)=0 v(refd)={vdd} v(xdut.xfb.inb)=0
.nodeset v(fb)={vdd} v(xdut.xd1.inb)=0 v(xdut.d1)={vdd} v(xdut.xd2.inb)=0 v(xdut.d2)={vdd}
.nodeset v(xdut.xd3.inb)=0 v(xdut.d3)={vdd} v(xdut.xd4.inb)=0 v(xdut.d4)={vdd} v(xdut.xd5.inb)=0
.nodeset v(xdut.d5)={vdd} v(xdut.xd6.inb)=0 v(xdut.d6)={vdd} v(xdut.xd7.inb)=0 v(xdut.d7)={vdd}
.nodeset v(xdut.l1)=0 v(xdut.l2)=0 v(xdut.l4)=0 v(xdut.l6)=0 v(xdut.l7)=0 v(xdut.ra)=0 v(lr)=0
.nodeset v(lc)=0 v(ri)=0 v(l3)=0 v(l5)=0 v(l8)=0 v(pr)=0 v(pf)=0 v(t0)={vdd} v(t1)={vdd} v(t2)={vdd}
.nodeset v(t3)={vdd}

.control
set worst_stage = 0
set least_pulse = 100
set vdd_run = 0
foreach b 0 1 2 3 4 5 6 7
  foreach v 0.45 0.62

    * Set the band, vctrl and a 4 ns low half in place, from the supply of the run before. A reset
    * would re-read the whole netlist before each run. The first run takes them from the netlist.
    if $vdd_run > 0
      let level = $vdd_run * ($b - 2 * floor($b / 2))
      alter vb0 = $&level
      let level = $vdd_run * (floor($b / 2) - 2 * floor($b / 4))
      alter vb1 = $&level
      let level = $vdd_run * floor($b / 4)
      alter vb2 = $&level
      let level = $vdd_run * $v
      alter vctrl = $&level
      alter @vsrc[pulse] = [ $vdd_run 0 0.2n 40p 40p 4n 40n ]
    end

    * One isolated rising edge through the line: the stage delays and D. The 4 ns low half
    * first clears whatever state the operating point left in the line. Stop once the edge has
    * left tap 8, after the low half, since the op leaves tap 8 high.
    stop when v(tap8) < v(half)
    tran 20p 24n
    delete all
    stop when v(tap8) > v(half)
    resume
    delete all
    let h = v(half)[0]
    let vdd_now = v(vdd)[0]
    set vdd_run = $&vdd_now
    meas tran tr0 when v(ref)=$&h rise=1
    meas tran tr1 when v(xdut.tap1)=$&h rise=1
    meas tran tr8 when v(tap8)=$&h rise=1
    let stage1 = tr1 - tr0
    let others = (tr8 - tr1) / 7
    let d = tr8 - tr0
    let err = 1e12 * abs(stage1 - others)
    echo "band $b, vctrl $v of vdd: D $&d s, stage 1 $&stage1 s, stages 2-8 $&others s each"
    if $&err > $worst_stage
      set worst_stage = $&err
    end
    set dval = $&d

    * the same line run at T = D for reference duties of 40 and 60 %, at the window bottom,
    * where the two starving currents differ most
    if $v > 0.5
      continue
    end
    foreach duty 0.4 0.6
      let lowtime = (1 - $duty) * $dval - 40e-12
      alter @vsrc[pulse] = [ $vdd_run 0 0.2n 40p 40p $&lowtime $dval ]

      * Screen each pulse first, and read it at D/100 steps only if the screen comes within 1 % of T
      * of the least share so far, so the least share always comes from a D/100 run. The screen
      * reads the first pulse at D/50 steps against T = D, which costs about half a D/100 run. It
      * came within 0.56 % of T of every D/100 share and at most 0.46 % above it (stages bench, tt,
      * slow and fast, schematic). The first pulse of the bench is not screened.
      set screen = 100
      foreach steps 50 100
        set needed = 1
        if $steps < 100
          if $least_pulse > 99
            set needed = 0
          end
        end
        if $steps > 50
          if $screen > $least_pulse + 1
            set needed = 0
          end
        end

        * A continue nested in if and else leaves the outer loops in ngspice, so the run is guarded.
        if $needed > 0
          * the pulse measured from 2 D ends by 3.7 D
          let tstop = 0.2e-9 + 3.8 * $dval
          let tstep = $dval / $steps

          * End the run once the pulse it reads is over. The op leaves tap 8 high, and its first
          * rise comes between D and 2 D. The screen stops at the first fall after that rise, and
          * the D/100 run at the third rise, which closes the second pulse.
          if $steps < 100
            set levels = ( 1 0 )
          else
            set levels = ( 1 0 1 0 1 )
          end
          stop when v(tap8) < v(half)
          tran $&tstep $&tstop
          foreach level $levels
            delete all
            if $level > 0
              stop when v(tap8) > v(half)
            else
              stop when v(tap8) < v(half)
            end
            resume
          end
          delete all

          * values of the run before live in its own plot, so carry D over as a variable
          let h = v(half)[0]
          if $steps < 100
            let tfrom = 0.2e-9 + $dval
            meas tran screen_rise when v(tap8)=$&h rise=1 td=$&tfrom
            meas tran screen_fall when v(tap8)=$&h fall=1 td=$&screen_rise
            let highpct = 100 * (screen_fall - screen_rise) / $dval
            let lowpct = 100 - highpct
          else
            let tfrom = 0.2e-9 + 2 * $dval
            meas tran rise8 when v(tap8)=$&h rise=1 td=$&tfrom
            meas tran fall8 when v(tap8)=$&h fall=1 td=$&rise8
            meas tran next8 when v(tap8)=$&h rise=1 td=$&fall8
            let highpct = 100 * (fall8 - rise8) / (next8 - rise8)
            let lowpct = 100 * (next8 - fall8) / (next8 - rise8)
          end
          echo "band $b, vctrl $v of vdd, duty $duty, D/$steps steps: tap 8 high $&highpct %, low $&lowpct %"
          if $steps < 100
            set screen = $&highpct
            if $&lowpct < $screen
              set screen = $&lowpct
            end
          else
            if $&highpct < $least_pulse
              set least_pulse = $&highpct
            end
            if $&lowpct < $least_pulse
              set least_pulse = $&lowpct
            end
          end
        end
      end
    end
  end
end
echo "stage1_err_ps = $worst_stage"
echo "pulse_min_pct = $least_pulse"
.endc
.end
