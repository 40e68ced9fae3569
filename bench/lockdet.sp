lock detector window and harmonic flag

* the pin's load besides start, lockdet and its receiver: stage 1's input (10/5 um), ref_in,
* the pin dummy and wire
.subckt pinload VDD VSS pin
xsp sa pin VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 m=1
xsn sa pin VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 m=1
xrip ri pin VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xrin ri pin VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xdp da pin VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
xdn da pin VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
xwsa sa VSS cparasitic C=20f
xwri ri VSS cparasitic C=2f
xwda da VSS cparasitic C=2f
xwp pin VSS cparasitic C=15f
.ends

* tap 8's load besides its receiver and lockdet: stage 9's input, two combiner inputs and wire
.subckt tapload VDD VSS tap
xsp sa tap VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 m=1
xsn sa tap VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 m=1
xcp ca tap VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
xcn ca tap VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
xwsa sa VSS cparasitic C=20f
xwc ca VSS cparasitic C=2f
xwt tap VSS cparasitic C=15f
.ends

* the pfd's input on each receiver
.subckt pfdload VDD VSS in
xp pa in VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xn pa in VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
xw pa VSS cparasitic C=2f
.ends

vdd VDD 0 {vdd}
vss VSS 0 0
vhalf half 0 {vdd/2}

* the pin, driven as its condition of use states: a copy of the restoring inverter (6/3 um)
* behind a kit-size inverter, from a 40 ps source through 50 ohm
vsrc src 0 pulse(0 {vdd} 0.3n 40p 40p 0.7933n 1.6667n)
rsrc src srcr 50
xbp1 pinb srcr VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xbn1 pinb srcr VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xbp2 ref pinb VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 m=1
xbn2 ref pinb VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xlpin VDD VSS ref pinload

* en_pfd half a cycle after the admitted edge, between edges n and n+1 as start places it; the
* control block sets every source's timing for each run
ven en_pfd 0 pulse(0 {vdd} 1.1333n 50p 50p 1 2)

* tap 8: a restoring inverter on the starved node, which three sources in series make: a ramp
* of slope vdd/tramp through the middle quarter of the supply, and 20 ps steps to the rails
vf1 r8 r8a pulse({0.88*vdd} {0.5*vdd} 1.5987n 20p 20p 1.1813n 1.6667n)
vf2 r8a r8b pulse(0 {-0.38*vdd} 2.3147n 20p 20p 0.4653n 1.6667n)
vsl r8b 0 pulse({0.12*vdd} {-0.12*vdd} 1.6187n 0.696n 20p 0.4853n 1.6667n)
xtp tap8 r8 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 m=1
xtn tap8 r8 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xltap VDD VSS tap8 tapload

* taps 3 and 5 through their wire
vt3 s3 0 pulse(0 {vdd} 1 60p 60p 0.8n 1.6667n)
vt5 s5 0 pulse(0 {vdd} 1 60p 60p 0.8n 1.6667n)
rt3 s3 tap3 50
rt5 s5 tap5 50
xwt3 tap3 VSS cparasitic C=15f
xwt5 tap5 VSS cparasitic C=15f

* the pfd receivers and the pfd's inputs
xrefd VDD VSS ref refd ref_pfd
xfb VDD VSS tap8 fb ref_pfd
xpr VDD VSS refd pfdload
xpf VDD VSS fb pfdload

* detector, outputs wired to the controller
xdut VDD VSS ref tap8 en_pfd tap3 tap5 early late harm lockdet
xwe early VSS cparasitic C=5f
xwl late VSS cparasitic C=5f
xwh harm VSS cparasitic C=5f

.control
set num_threads=1
save v(tap8) v(refd) v(fb) v(early) v(late) v(harm) v(half)

* The netlist's sources are the first run: 600 MHz, 50 % duty, D = T. Its second tap 8 edge
* (20 to 80 %) scales the ramp for 300 ps, and a second run with that ramp gives the edge and
* the pfd's zero: the D at the pin at which fb and refd rise together.
tran 5p 4.6n 0 1n
let vh = v(half)[0]
meas tran t20 when v(tap8)=0.4*vh rise=2
meas tran t80 when v(tap8)=1.6*vh rise=2
let ramp = 2.9e-9*300/((t80 - t20)*1e12)
let vdd_v = 2*vh
set c_ramp = "$&ramp"
set c_vdd = "$&vdd_v"
set c_zero = 0
set n_false = 0
set n_missed = 0

* Run 0 repeats the first with the scaled ramp. Then at each frequency run 1 sweeps D in 5 ps
* steps through the pfd's zero, run 2 starts at 1.5T and moves D down by T/4 a cycle to 0.5T,
* and runs 3, 4 and 5 start at 2T, 3T and 4T (3T at 600 MHz only, to hold the bench's time).
* Values that outlive a run are shell variables, because each run opens a new plot.
foreach mhz 0 600 300
  foreach kind 0 1 2 3 4 5
    let per_s = 1e-6/($mhz + 600*($mhz = 0))
    let t0 = 0.3e-9
    let dstep = 0
    let taps = 1
    let cycles = 4.7
    let skip = ($mhz = 0)*($kind gt 0) + ($mhz gt 0)*($kind = 0) + ($mhz = 300)*($kind = 4)
    if skip = 0

      * the window at 40 % duty at 600 MHz and 60 % at 300 MHz, the flag at the other
      if $kind = 1
        let duty = 0.4 + 0.2*($mhz = 300)
        let d0 = per_s + $c_zero - 95e-12
        let dstep = 5e-12
        let taps = 0
        let cycles = 31.7
      else
        let duty = 0.6 - 0.2*($mhz = 300)
      end
      if $kind = 2
        let d0 = 1.5*per_s
        let dstep = -per_s/4
        let cycles = 4.7
      end
      if $kind gt 2
        let d0 = ($kind - 1)*per_s
      end
      if $kind = 0
        let duty = 0.5
        let d0 = per_s
        let cycles = 2.6
      end

      * sources: the pin, en_pfd, tap 8's starved node and taps 3 and 5
      let vdd_v = $c_vdd
      let ramp = $c_ramp
      let wr = 0.12*ramp
      let hi = duty*per_s - 40e-12
      alter @vsrc[pulse] = [ 0 $&vdd_v $&t0 40p 40p $&hi $&per_s ]
      let ten = t0 + per_s/2
      alter @ven[pulse] = [ 0 $&vdd_v $&ten 50p 50p 1 2 ]
      let per8 = per_s + dstep
      let hi8 = duty*per8
      let tc = t0 + d0
      let v1 = 0.88*vdd_v
      let v2 = 0.5*vdd_v
      let td = tc - wr - 20e-12
      let pw = hi8 + wr
      alter @vf1[pulse] = [ $&v1 $&v2 $&td 20p 20p $&pw $&per8 ]
      let v2 = -0.38*vdd_v
      let td = tc + wr
      let pw = hi8 - wr - 20e-12
      alter @vf2[pulse] = [ 0 $&v2 $&td 20p 20p $&pw $&per8 ]
      let v1 = 0.12*vdd_v
      let v2 = -0.12*vdd_v
      let td = tc - wr
      let tr = 2*wr
      let pw = hi8 - wr
      alter @vsl[pulse] = [ $&v1 $&v2 $&td $&tr 20p $&pw $&per8 ]
      let per3 = per_s + 0.375*dstep
      let td = t0 + 0.375*d0 + 1 - taps
      let pw = duty*per3 - 60e-12
      alter @vt3[pulse] = [ 0 $&vdd_v $&td 60p 60p $&pw $&per3 ]
      let per5 = per_s + 0.625*dstep
      let td = t0 + 0.625*d0 + 1 - taps
      let pw = duty*per5 - 60e-12
      alter @vt5[pulse] = [ 0 $&vdd_v $&td 60p 60p $&pw $&per5 ]
      let stop_s = t0 + cycles*per_s
      set c_per = "$&per_s"
      set c_duty = "$&duty"
      set c_d0 = "$&d0"
      tran 5p $&stop_s 0 1n

      let per_s = $c_per
      let d0 = $c_d0
      let t0 = 0.3e-9
      let vh = v(half)[0]
      if $kind = 0
        meas tran t20 when v(tap8)=0.4*vh rise=2
        meas tran t80 when v(tap8)=1.6*vh rise=2
        let edge_ps = (t80 - t20)*1e12
        echo "tap_edge_ps = $&edge_ps"
        let from_s = t0 + 2*per_s - per_s/3
        meas tran rise_refd when v(refd)=vh rise=1 from=$&from_s
        meas tran rise_fb when v(fb)=vh rise=1 from=$&from_s
        let zero = rise_refd - rise_fb
        let zero_ps = zero*1e12
        echo "pfd_zero_ps = $&zero_ps"
        set c_zero = "$&zero"
      end

      if $kind = 1
        * fb against refd on every step, less the step's own D: the receivers' skew, averaged
        let skew = 0
        let m = 8
        while m le 30
          let from_s = t0 + (m + 1)*per_s - per_s/3
          meas tran rise_refd when v(refd)=vh rise=1 from=$&from_s
          meas tran rise_fb when v(fb)=vh rise=1 from=$&from_s
          let skew = skew + (rise_fb - rise_refd) - (d0 + m*5e-12 - per_s)
          let m = m + 1
        end
        let skew = skew/23

        * Each flag's edge is the step nearest zero at which it is set, and again the step
        * beyond which it stays set; the two agree unless the flag flickers, and both are judged.
        let early_first = 0
        let early_near = -1
        let early_settled = -1
        let late_near = -1
        let late_settled = -1
        let late_was = 0
        let previous_ps = 0
        let harm_count = 0
        let m = 8
        while m le 30
          let offset_ps = (d0 + m*5e-12 - per_s + skew)*1e12
          let from_s = t0 + (m + 1)*per_s - per_s/3
          meas tran rise_refd when v(refd)=vh rise=1 from=$&from_s
          let at_s = rise_refd + per_s/2
          meas tran early_level find v(early) at=$&at_s
          meas tran late_level find v(late) at=$&at_s
          meas tran harm_level find v(harm) at=$&at_s
          let early_on = early_level gt vh
          let late_on = late_level gt vh
          if m = 8
            let early_first = early_on
          end
          if early_on
            let early_near = -offset_ps
          else
            if early_settled lt 0
              if m gt 8
                let early_settled = -previous_ps
              end
            end
          end
          if late_on
            if late_near lt 0
              let late_near = offset_ps
            end
            if late_was = 0
              let late_settled = offset_ps
            end
          end
          let late_was = late_on
          let harm_count = harm_count + (harm_level gt vh)
          echo "$mhz MHz, fb - refd $&offset_ps ps: early $&early_on, late $&late_on"
          let previous_ps = offset_ps
          let m = m + 1
        end
        if harm_count gt 0
          let count = $n_false + 1
          set n_false = "$&count"
        end
        if early_first = 0
          echo "$mhz MHz: early is clear at the first step, 55 ps ahead of zero"
        else
          if early_settled lt 0
            let early_settled = early_near
          end
          echo "early_ps = $&early_near"
          echo "early_ps = $&early_settled"
        end
        if late_was = 0
          echo "$mhz MHz: late is clear at the last step, 55 ps behind zero"
        else
          echo "late_ps = $&late_near"
          echo "late_ps = $&late_settled"
        end
        let skew_ps = skew*1e12
        echo "$mhz MHz, window run: receivers' skew $&skew_ps ps, harm set on $&harm_count steps"
      end
      if $kind gt 1
        * The flag once tap 8 runs: cycles 3 and 4 for each multiple, and 1 to 4 for the sweep,
        * whose taps 3 and 5 reach 0.5T by cycle 4
        let first = 3
        let last = 4
        if $kind = 2
          let first = 1
          let last = 4
        end
        let harm_count = 0
        let cycle = first
        while cycle le last
          let at_s = t0 + (cycle + 0.5)*per_s
          meas tran harm_level find v(harm) at=$&at_s
          let harm_count = harm_count + (harm_level gt vh)
          let cycle = cycle + 1
        end
        let samples = last - first + 1
        if $kind = 2
          if harm_count gt 0
            let count = $n_false + 1
            set n_false = "$&count"
          end
          echo "$mhz MHz, D from 1.5T down to 0.5T: harm set in $&harm_count of $&samples cycles"
        end
        if $kind gt 2
          if harm_count lt samples
            let count = $n_missed + 1
            set n_missed = "$&count"
          end
          let share = $kind - 1
          echo "$mhz MHz, D = $&share T: harm set in $&harm_count of $&samples cycles"
        end
      end
    end
  end
end

echo "harm_false = $n_false"
echo "harm_missed = $n_missed"
.endc

.end
