line stages: each stage's delay from the ref pin, and tap 8's pulse at 40 and 60 % duty

.include $ROOT/spice/dline.sp
* the first edge run: band 0, window bottom, a 4 ns low half
.param band=0 vfrac=0.45 per=40n low=4n
* skip the plain op, which fails on this deck and falls back to gmin stepping anyway
.option noopiter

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
    tran 20p 16n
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
      * the pulse measured from 2 D ends by 3.7 D
      let tstop = 0.2e-9 + 3.8 * $dval
      let tstep = $dval / 100
      alter @vsrc[pulse] = [ $vdd_run 0 0.2n 40p 40p $&lowtime $dval ]
      tran $&tstep $&tstop

      * values of the run before live in its own plot, so carry D over as a variable
      let h = v(half)[0]
      let tfrom = 0.2e-9 + 2 * $dval
      meas tran rise8 when v(tap8)=$&h rise=1 td=$&tfrom
      meas tran fall8 when v(tap8)=$&h fall=1 td=$&rise8
      meas tran next8 when v(tap8)=$&h rise=1 td=$&fall8
      let highpct = 100 * (fall8 - rise8) / (next8 - rise8)
      let lowpct = 100 * (next8 - fall8) / (next8 - rise8)
      echo "band $b, vctrl $v of vdd, duty $duty: tap 8 high $&highpct %, low $&lowpct %"
      if $&highpct < $least_pulse
        set least_pulse = $&highpct
      end
      if $&lowpct < $least_pulse
        set least_pulse = $&lowpct
      end
    end
  end
end
echo "stage1_err_ps = $worst_stage"
echo "pulse_min_pct = $least_pulse"
.endc
.end
